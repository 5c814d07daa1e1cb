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

# the fed row takes both bias nets through the bias feed, placed against its left end cap: vnw on a metal5 line
# from the left vnw stripe, vpw on a metal5 line from the topmetal1 strap and a metal4 line across the row's straps,
# this far above the row's lower edge
set feed_row 3
set feed_instance biasfeed
set vnw_line_width 0.4
set vpw_row_line_y 5.46
set vpw_row_line_width 0.4
