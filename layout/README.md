# layout

quaddiv.py draws the quadrature divider from the kit's PCells with gdstk (`make layout`, build/layout/quaddiv.gds),
and plot.py draws doc/layout_quaddiv.png from the GDS (`make layout-plot`). doc/notes/layout.md gives the floorplan.
