include = [
  "signoff/chobrel.limits.toml",
  "signoff/blocks.toml",
]
