drc off
load costherm_broken -silent
box values 0 0 1um 1um
paint m1
paint_everything m2
gds write $env(LAYOUT_GDS)
quit -noprompt
