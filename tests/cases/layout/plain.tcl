drc off
load costherm_plain -silent
box values 0 0 1um 1um
paint m1
gds write $env(LAYOUT_GDS)
quit -noprompt
