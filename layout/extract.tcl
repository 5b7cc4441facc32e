# Ring extraction for simulation

# Flatten the drawn ring into a cell of its own name, so the netlist
# keeps the schematic's subcircuit name
gds read build/layout/ring.gds
load ring
cellname rename ring ring_drawn
load ring_drawn
flatten ring
load ring

# Extract capacitance only, and merge parallel fingers into one device
# with a multiplier, so a bench simulates about as many devices as the
# schematic has rather than one for every finger
file mkdir build/layout/ext
extract path build/layout/ext
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -p build/layout/ext -o build/layout/ring.spice ring
quit -noprompt
