# Drawing helpers shared by the layout scripts (layout/cs_array.tcl, layout/clk_gen.tcl), for Magic:
# coordinates in um, a painted rectangle, a port label on a metal at a point.

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# port label on a metal at a point
proc port_label {name layer x y idx} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make $idx
}
