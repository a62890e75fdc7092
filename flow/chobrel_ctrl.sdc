# Chobrel control logic constraints, in ps and fF
source /opt/signoff/sdc.tcl

current_design chobrel_ctrl

# Clocks
set periods {pclk 10000 ref_clk 3333 div_clk 1428 count_clk 450}
dict for {name period} $periods {
    create_clock -name $name -period $period [get_ports $name]
}
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set clock_ports [get_ports {pclk ref_clk div_clk count_clk}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Budget the APB and the reset against pclk
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr lock irq}]
set outside [at_mean_arrival pclk]
set_input_delay {*}$outside -max 3000 $apb_inputs
set_input_delay {*}$outside -min 0 $apb_inputs
set_output_delay {*}$outside -max 3000 $apb_outputs
set_output_delay {*}$outside -min 0 $apb_outputs

# Budget the codes, enables, bypass and presets against ref_clk
set code_outputs [get_ports {band* trim* ratio* en_* settle wide fired_clear preset_*}]
set outside [at_mean_arrival ref_clk]
set_output_delay {*}$outside -max 1000 $code_outputs
set_output_delay {*}$outside -min 0 $code_outputs

# The pfd's flag is asynchronous and meets a two-flop synchroniser on ref_clk.
# Give it a ref_clk budget so that its path to the first stage stays bounded.
set_input_delay {*}$outside -max 1000 [get_ports fired]
set_input_delay {*}$outside -min 0 [get_ports fired]

# Bound each crossing and drop its hold check, because the handshakes and synchronisers need
# a bound, not a phase relation. The Gray count must settle within one div_clk period. The
# gated count is read two ref_clk cycles after it stops, so it gets a whole ref_clk period.
set crossings {
    pclk ref_clk 3333
    ref_clk pclk 3333
    ref_clk div_clk 1428
    div_clk ref_clk 1428
    div_clk pclk 1428
    ref_clk count_clk 450
    count_clk ref_clk 3333
}
foreach {from to bound} $crossings {
    set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# The reset synchronisers of ref_clk, div_clk and count_clk take presetn asynchronously
set_false_path -from [get_ports presetn] -to [get_clocks {ref_clk div_clk count_clk}]
