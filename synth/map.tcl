# yosys -c synth/map.tcl, with MAP_LIBERTY, MAP_LIBRARY and MAP_FOLDER in the environment
yosys -import
set here [file dirname [info script]]
set liberty $::env(MAP_LIBERTY)
set library $::env(MAP_LIBRARY)
set folder $::env(MAP_FOLDER)

read_verilog [file join $here counter.v]
synth -top counter -flatten

# FLOPS AND LOGIC
dfflibmap -liberty $liberty
abc -g NAND,AOI3,MUX,XOR
opt_clean

# GATES TO CELLS
# abc -g gives gate types only, because the cell set has no buffer and no two-input AND or NAND that abc -liberty
# could build on
techmap -D LIBRARY=$library -map [file join $here cells_map.v]
opt_clean -purge

tee -q -o [file join $folder stat.txt] stat -liberty $liberty
write_verilog -noattr -noexpr [file join $folder counter.v]
