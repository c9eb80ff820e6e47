# Run from a copy of build/layout, since the cell core is written beside the
# blocks' own cells
load core
box values 0 0 0 0
getcell pair
set pair [box values]

select clear
box values 0 0 0 0
getcell tank
set tank [box values]

# TANK BESIDE THE PAIR
# 10 um to its right, centred on it
lassign $pair pair_left pair_bottom pair_right pair_top
lassign $tank tank_left tank_bottom tank_right tank_top
set scale [cif scale out]
set x [expr {$pair_right * $scale + 10}]
set y [expr {($pair_bottom + $pair_top - $tank_top + $tank_bottom) / 2 * $scale}]
move to ${x}um ${y}um
select clear
save core
quit -noprompt
