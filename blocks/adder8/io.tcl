# operands and the clock on the bottom edge under the input registers, the result on the top edge;
# the side edges are left to the bias pins
set_io_pin_constraint -region bottom:* -pin_names {clk a[*] b[*] ci}
set_io_pin_constraint -region top:* -pin_names {s[*] co}
