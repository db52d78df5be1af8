The repeater cases of sky130A at both corners, from the run at commit 718b8d9, are listed
below. The classic T50 is that of Bakoglu and Meindl at their own k and h, the gated T50
is the expression's at the chosen k and n, and the gated error is taken against the
simulated delay. Each delay is the mean of both input edges.

=================================  ============  ==  =====  ==  ================  ==============  ==============  ===============
case                               corner        k   h      n   classic T50 (ps)  gated T50 (ps)  simulated (ps)  gated error (%)
=================================  ============  ==  =====  ==  ================  ==============  ==============  ===============
sky130_fd_sc_hd__inv_2_3mm_sized   tt_025C_1v80  2   23.26  23  109.8             166.2           167.5           -0.78
sky130_fd_sc_hd__inv_2_3mm_sized   tt_125C_1v80  2   18.81  19  128.2             190.1           186.2           +2.10
sky130_fd_sc_hd__inv_2_10mm_sized  tt_025C_1v80  6   22.89  23  366.1             550.4           553.7           -0.59
sky130_fd_sc_hd__inv_2_10mm_sized  tt_125C_1v80  6   18.65  19  427.4             633.5           618.1           +2.49
sky130_fd_sc_hd__inv_2_10mm        tt_025C_1v80  11  1.00   1   366.1             3907.0          4173.8          -6.39
sky130_fd_sc_hd__inv_2_10mm        tt_125C_1v80  11  1.00   1   427.4             3757.9          4046.4          -7.13
sky130_fd_sc_hd__inv_8_10mm        tt_025C_1v80  6   1.00   1   369.2             1213.0          1220.2          -0.58
sky130_fd_sc_hd__inv_8_10mm        tt_125C_1v80  6   1.00   1   430.9             1215.7          1219.8          -0.34
sky130_fd_sc_hd__clkinv_4_10mm     tt_025C_1v80  7   1.00   1   372.8             2078.0          2174.1          -4.42
sky130_fd_sc_hd__clkinv_4_10mm     tt_125C_1v80  7   1.00   1   445.8             2089.9          2167.5          -3.58
sky130_fd_sc_hd__buf_16_10mm       tt_025C_1v80  3   1.00   1   221.5             860.1           831.2           +3.48
sky130_fd_sc_hd__buf_16_10mm       tt_125C_1v80  3   1.00   1   257.8             907.6           869.9           +4.33
=================================  ============  ==  =====  ==  ================  ==============  ==============  ===============

sky130_fd_sc_hd__inv_2_3mm_sized at tt_025C_1v80 and sky130_fd_sc_hd__inv_2_3mm_sized at
tt_125C_1v80 stand pending and are not gated.

The repeater cases of ihp-sg13g2 at both corners, from the run at commit 718b8d9, are
listed below. The classic T50 is that of Bakoglu and Meindl at their own k and h, the
gated T50 is the expression's at the chosen k and n, and the gated error is taken against
the simulated delay. Each delay is the mean of both input edges.

=======================  ==============  ==  =====  ==  ================  ==============  ==============  ===============
case                     corner          k   h      n   classic T50 (ps)  gated T50 (ps)  simulated (ps)  gated error (%)
=======================  ==============  ==  =====  ==  ================  ==============  ==============  ===============
sg13g2_inv_1_3mm_sized   typ_1p20V_25C   2   10.98  11  143.8             242.3           234.2           +3.49
sg13g2_inv_1_3mm_sized   typ_1p20V_125C  3   9.80   10  172.3             281.8           273.5           +3.05
sg13g2_inv_1_10mm_sized  typ_1p20V_25C   8   10.88  11  479.3             801.0           791.5           +1.20
sg13g2_inv_1_10mm_sized  typ_1p20V_125C  9   9.84   10  574.4             935.5           908.1           +3.02
sg13g2_inv_1_10mm        typ_1p20V_25C   10  1.00   1   479.3             2889.7          3144.2          -8.10
sg13g2_inv_1_10mm        typ_1p20V_125C  11  1.00   1   574.4             3034.3          3297.5          -7.98
sg13g2_buf_8_10mm        typ_1p20V_25C   5   1.00   1   267.3             882.9           881.2           +0.19
sg13g2_buf_8_10mm        typ_1p20V_125C  6   1.00   1   321.0             1004.4          995.9           +0.85
=======================  ==============  ==  =====  ==  ================  ==============  ==============  ===============

sg13g2_inv_1_3mm_sized at typ_1p20V_25C stands pending and is not gated.
