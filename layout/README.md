# layout

The gdstk script that draws the quadrature divider belongs here. It is not drawn yet and stands in signoff/pending (layout_quaddiv).
