#!/usr/bin/env python3
"""Block selection for the bring-up loop."""

import argparse
import pathlib
import re
import sys

BENCH = pathlib.Path(__file__).resolve().parent
NETLISTS_FOLDER = BENCH.parent.parent / "build" / "netlist"
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_TT.pm"
KIT_NETLISTS = pathlib.Path("/opt/pdk/asap7/netlist")
KIT_CELL = re.compile(r"\b(\w+_ASAP7_75t_(R|L|SL))\s*$", re.M)

PORTS = {
    "bias": "en bias_n bias_p bias_ring",
    "vco": "en settle vctrl bias_ring band0 band1 band2 band3 band4 out_p out_n tap",
    "ref_pulser": "ref tap ref_buf sample sample_b gate gate_b",
    "sampler": "in_p in_n sample sample_b hold_p hold_n",
    "gm_pump": "en hold_p hold_n gate gate_b bias_n trim0 trim1 trim2 trim3 trim4 vctrl",
    "loop_filter": "vctrl preset_low preset_mid preset_high",
    "divider": "en clk ratio0 ratio1 ratio2 div",
    "prescaler": "en clk count_clk",
    "pfd": "ref div wide fired_clear up dn fired",
    "fll_pump": "en up dn bias_n bias_p vctrl",
    "out_buffer": "in_p in_n out",
}

# The hand-written vco level needs its leaves as well
NETLISTS = {"vco": ["ring_control", "ring_stage", "vco"]}


def netlist_paths(transistor, folder=NETLISTS_FOLDER):
    """Netlists that the transistor blocks need, in include order."""
    paths = []
    for name in PORTS:
        if name in transistor:
            for leaf in NETLISTS.get(name, [name]):
                paths.append(pathlib.Path(folder).resolve() / f"{leaf}.spice")
    return paths


def kit_cells(paths):
    """Standard cells of the kit that the netlists instantiate, with their text."""
    names = {}
    for path in paths:
        text = path.read_text() if path.is_file() else ""
        for line in text.splitlines():
            if line[:1].lower() == "x":
                found = KIT_CELL.search(line)
                if found:
                    names[found.group(1)] = found.group(2)

    # Cut each cell from the kit's netlist, from its design header to the next one
    cells = []
    for name, threshold in sorted(names.items()):
        lines = (KIT_NETLISTS / f"asap7sc7p5t_28_{threshold}.sp").read_text().splitlines()
        start = next((k for k, line in enumerate(lines) if line.startswith("* Design:") and line.split()[-1] == name), None)
        if start is None:
            raise FileNotFoundError(f"kit cell {name} is not in {KIT_NETLISTS}")
        end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("* Design:")), len(lines))
        cells.append("\n".join(osdi_devices(lines[start:end])))
    return sorted(names), cells


def osdi_devices(lines):
    """Kit cell lines with each M device turned into an OSDI instance."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # BSIM-CMG takes its width from nfin, and OSDI instances start with N
    for k, line in enumerate(joined):
        if line.startswith(("M", "m")):
            joined[k] = "N" + re.sub(r"\s[Ww]=\S+", "", line)
    return joined


def write_stand_ins(folder):
    """Netlists named like the transistor cells that wrap the behavioural blocks."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, ports in PORTS.items():
        text = f"* Stand-in for {name}\n.subckt {name} vdd vss {ports}\n"
        text += f"xstand_in vdd vss {ports} {name}_behavioural\n.ends\n"
        (folder / f"{name}.spice").write_text(text)
    for leaf in NETLISTS["vco"][:-1]:
        (folder / f"{leaf}.spice").write_text(f"* Stand-in for {leaf}, unused\n")


def selection_text(transistor, vlock=0.367, band=19, folder=NETLISTS_FOLDER):
    """The text of select.spice for one step."""
    unknown = sorted(set(transistor) - set(PORTS))
    if unknown:
        raise ValueError(f"unknown block: {', '.join(unknown)}")

    lines = ["* Block selection", ""]
    paths = netlist_paths(transistor, folder)
    if paths:
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise FileNotFoundError("netlist not built: " + ", ".join(missing))
        lines += ["* Kit models and transistor netlists", f".include {MODELS}", ".temp 25"]
        lines += [f".include {path}" for path in paths]
        lines.append("")

        # Copy in the kit's standard cells, since the kit keeps them all in one large file
        names, cells = kit_cells(paths)
        if names:
            lines += [f"* Kit cells: {', '.join(names)}", *cells, ""]

    lines += ["* Lock voltage and band of the ring", f".param vlock={vlock} band_code={band}", ""]

    for name, ports in PORTS.items():
        cell = name if name in transistor else f"{name}_behavioural"
        lines += [
            f".subckt {name}_selected vdd vss {ports}",
            f"xblock vdd vss {ports} {cell}",
            ".ends",
            "",
        ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor", nargs="*", help="blocks to run as transistors")
    parser.add_argument("--all", action="store_true", help="every block as transistors")
    parser.add_argument("--vlock", type=float, default=0.367, help="control voltage of the ring at 4.2 GHz")
    parser.add_argument("--band", type=int, default=19, help="band code of the ring")
    parser.add_argument("--netlists", default=str(NETLISTS_FOLDER), help="folder of the transistor netlists")
    parser.add_argument("--stand-ins", help="write behavioural stand-in netlists into this folder and stop")
    parser.add_argument("--output", default=str(BENCH / "select.spice"))
    args = parser.parse_args()

    # Write stand-ins for a check of the mechanism
    if args.stand_ins:
        write_stand_ins(args.stand_ins)
        print(f"choose_blocks: wrote stand-in netlists into {args.stand_ins}")
        return

    transistor = list(PORTS) if args.all else args.transistor
    try:
        text = selection_text(transistor, args.vlock, args.band, args.netlists)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"choose_blocks: {error}")

    pathlib.Path(args.output).write_text(text)
    chosen = ", ".join(transistor) if transistor else "none"
    print(f"choose_blocks: wrote {args.output} (transistors: {chosen})")


if __name__ == "__main__":
    main()
