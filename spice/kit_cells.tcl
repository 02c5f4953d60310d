# Extract one kit standard cell from its layout, with junction areas and every wire capacitance,
# into CELL.spice in the current folder. Run by the Makefile with the cell's name in KIT_CELL.
set cell sky130_fd_sc_hd__$env(KIT_CELL)
gds readonly true
load $cell
select top cell
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice
quit -noprompt
