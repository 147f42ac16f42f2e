# Magic's extraction of one drawn block, capacitance only, flattened: the netlist that the sign-off of
# the whole VCO simulates once errtank/fingers.py has merged its fingers. The settings are those of
# the blocks' own sign-off: no resistance, LVS names, every coupling capacitance kept. `make extract`
# runs it from build/layout with CELL (the block) and OUT (the netlist) set.
crashbackups stop
drc off
locking disable
set cell $::env(CELL)
load $cell
select top cell
expand
# flattened first, as the blocks' sign-off extracts them, so that every coupling is found among shapes
# of one cell; the flat copy keeps the block's name for the netlist
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $::env(OUT)
quit -noprompt
