# Clovane control logic synthesis
yosys -import

# Take the Liberty, the source and the output from the Makefile
set liberty $::env(LIBERTY)
set rtl     $::env(RTL)
set out     $::env(OUT)
puts "synth_ctrl: $rtl onto [file tail $liberty]"

# Read and flatten the decode
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top clovane_ctrl
synth -flatten -top clovane_ctrl

# Cells the decode must not use: tie cells (weak constant outputs), weak _0 drives, delay and
# clock-delay cells, tristates, and the low-power, probe, spare and physical-only cells, whose
# extra pins or purpose do not belong in static decode logic.
set dont_use {
    *__conb_* *_0 *__clkinvlp_* *__clkdlybuf* *__dlygate* *__dlymetal* *__einv* *__ebufn*
    *__lpflow_* *__probe* *__macro_* *__decap_* *__diode_* *__tap* *__fill*
}
set abc_args {}
foreach pat $dont_use { lappend abc_args -dont_use $pat }

# Map onto kit cells
abc -liberty $liberty {*}$abc_args
opt_clean -purge

# Outputs that carry the same function (EN_BIAS/EN_LOAD, EN_MAIN_B/EN_BLEED_B,
# LO_HOLD_P/TG) are one net after mapping; give each such output its own buffer, so no port is a
# bare alias.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Check and write the mapped netlist
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out
puts "synth_ctrl: wrote $out"
