# Yosys synthesis onto sky130_fd_sc_hd, mapped with the slow corner's Liberty.
yosys -import

set sources  [regexp -all -inline {\S+} $::env(SOURCES)]
set top      $::env(TOP)
set build    $::env(BUILD)
set liberty  $::env(SLOW_LIB)
set dont_use {}
foreach cell [regexp -all -inline {\S+} $::env(DONT_USE)] { lappend dont_use -dont_use $cell }

read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang -D SYNTHESIS {*}$sources --top $top

# The leaves of a reset stage share their input, and would otherwise be merged into one flop.
yosys proc
setattr -set keep 1 w:*.leaf_n %ci1 w:* %d
synth -top $top -flatten
tee -o $build/stat.txt stat

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script -liberty $liberty {*}$dont_use -D 8000
splitnets
opt_clean -purge
yosys rename -wire
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X
check -assert -mapped
tee -o $build/stat_mapped.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $build/netlist.v
