# PNG export of the loaded schematic, with plot_file and plot_scale (pixels a unit) set by --tcl
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all

# margin
set x1 [expr {$x1 - 60}]
set y1 [expr {$y1 - 60}]
set x2 [expr {$x2 + 60}]
set y2 [expr {$y2 + 60}]

set width [expr {int(($x2 - $x1) * $plot_scale)}]
set height [expr {int(($y2 - $y1) * $plot_scale)}]
xschem print png $plot_file $width $height $x1 $y1 $x2 $y2
exit
