# One Magic batch for one cell: read the generated GDS with its mask hints,
# take the port order from the CDL, fix the outline to whole sites, save the
# .mag and write the LEF abstract.
# Environment: EGMULL_CELL, EGMULL_GDS, EGMULL_CDL, EGMULL_MAG_DIR,
# EGMULL_PORTS, EGMULL_LEF, EGMULL_WIDTH_NM, EGMULL_HEIGHT_NM, EGMULL_SITE.
set cell $::env(EGMULL_CELL)
gds maskhints yes
gds readonly false
gds read $::env(EGMULL_GDS)
load $cell
select top cell
# FIXED_BBOX is given in lambda (10 nm) here: Magic doubles it on saving
# under the kit's "magscale 1 2", as the kit's own cells store it.
property FIXED_BBOX [list 0 0 [expr {$::env(EGMULL_WIDTH_NM) / 10}] [expr {$::env(EGMULL_HEIGHT_NM) / 10}]]
property LEFsite $::env(EGMULL_SITE)
property LEFclass CORE
property LEFsymmetry "X Y"
readspice $::env(EGMULL_CDL)
# Port use and direction for the LEF: EGMULL_PORTS is "NAME CLASS USE ..."
select top cell
foreach {name class use} $::env(EGMULL_PORTS) {
    port $name class $class
    port $name use $use
}
cd $::env(EGMULL_MAG_DIR)
save $cell
lef write $::env(EGMULL_LEF)
quit -noprompt
