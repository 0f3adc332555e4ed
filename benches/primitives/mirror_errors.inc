* Output current errors of the reference mirrors in percent, named after cell and output
.control
op
let nmirror_1to4_w2l1_d1 = 100 * (i(vna1) / (4 * i(vna0)) - 1)
let nmirror_1to4_w4l2_d1 = 100 * (i(vnb1) / (4 * i(vnb0)) - 1)
let pmirror_1to1to2_w2l1_d1 = 100 * (i(vpa1) / i(vpa0) - 1)
let pmirror_1to1to2_w2l1_d2 = 100 * (i(vpa2) / (2 * i(vpa0)) - 1)
let pmirror_1to1to2_w5l2_d1 = 100 * (i(vpb1) / i(vpb0) - 1)
let pmirror_1to1to2_w5l2_d2 = 100 * (i(vpb2) / (2 * i(vpb0)) - 1)
set outputs = ( nmirror_1to4_w2l1_d1 nmirror_1to4_w4l2_d1 pmirror_1to1to2_w2l1_d1 pmirror_1to1to2_w2l1_d2 pmirror_1to1to2_w5l2_d1 pmirror_1to1to2_w5l2_d2 )
print v(na0) v(nb0) v(pa0) v(pb0)
.endc
