yosys -import

set liberty $::env(LIBERTY)
set source  $::env(SOURCE)
set output  $::env(OUTPUT)

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS $source
hierarchy -check -top lna_wake_seq

# MAP TO KIT CELLS
synth -top lna_wake_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# PREPARE FOR SPICE
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty

# The clock gate must survive, or the flip-flops run in power-down.
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-count 0 t:\$*

write_verilog -noattr -noexpr $output
