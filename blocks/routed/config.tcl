# rows of sera_slice sites, and the margin that holds the pins
set rows 4
set row_sites 62
set margin_x 10.08
set margin_y 7.56
set density 0.75

# spacers fixed beside the left end cap of this row, widest first
set spacer_row 1
set fixed_spacers {spacer4 spacer2 spacer1}

# vdd and vss ring around the core
set ring_width 2.0
set ring_spacing 1.0
set ring_offset 1.0

# topmetal1 strap of vpw, down to its pin
set vpw_strap_x 54.72
set vpw_strap_width 2.2

# bias grid: vnw on metal4 over the end caps, vpw on one metal5 stripe a row
set vnw_stripe_width 0.6
set vpw_stripe_width 0.8
