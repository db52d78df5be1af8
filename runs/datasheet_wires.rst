The routing layers of sky130A at both corners, from the run at commit 78ce98a, are listed
below. Rsq is the sheet resistance at the corner, and R and C are those of one micron of
wire at the minimum width W.

=====  ============  ======  ============  ===========  ==========  ==========  =========
layer  corner        W (um)  Rsq (ohm/sq)  Ca (aF/um2)  Cf (aF/um)  R (ohm/um)  C (fF/um)
=====  ============  ======  ============  ===========  ==========  ==========  =========
li1    tt_025C_1v80  0.17    12.76         36.99        40.7        75.07       0.08768
li1    tt_125C_1v80  0.17    13.49         36.99        40.7        79.37       0.08768
met1   tt_025C_1v80  0.14    0.123         25.78        40.57       0.8787      0.08474
met1   tt_125C_1v80  0.14    0.1631        25.78        40.57       1.165       0.08474
met2   tt_025C_1v80  0.14    0.123         16.94        37.76       0.8787      0.07789
met2   tt_125C_1v80  0.14    0.1617        16.94        37.76       1.155       0.07789
met3   tt_025C_1v80  0.3     0.04619       12.37        40.99       0.154       0.08569
met3   tt_125C_1v80  0.3     0.06196       12.37        40.99       0.2065      0.08569
met4   tt_025C_1v80  0.3     0.04619       8.415        36.68       0.154       0.07588
met4   tt_125C_1v80  0.3     0.06196       8.415        36.68       0.2065      0.07588
met5   tt_025C_1v80  1.6     0.028         6.321        38.85       0.0175      0.08782
met5   tt_125C_1v80  1.6     0.03778       6.321        38.85       0.02361     0.08782
=====  ============  ======  ============  ===========  ==========  ==========  =========

The routing layers of ihp-sg13g2 at both corners, from the run at commit 78ce98a, are
listed below. Rsq is the sheet resistance at the corner, and R and C are those of one
micron of wire at the minimum width W.

=========  ==============  ======  ============  ===========  ==========  ==========  =========
layer      corner          W (um)  Rsq (ohm/sq)  Ca (aF/um2)  Cf (aF/um)  R (ohm/um)  C (fF/um)
=========  ==============  ======  ============  ===========  ==========  ==========  =========
Metal1     typ_1p20V_25C   0.16    0.1092        35.02        39.59       0.6826      0.08477
Metal1     typ_1p20V_125C  0.16    0.1481        35.02        39.59       0.9253      0.08477
Metal2     typ_1p20V_25C   0.2     0.08738       18.18        34.8        0.4369      0.07323
Metal2     typ_1p20V_125C  0.2     0.1184        18.18        34.8        0.5922      0.07323
Metal3     typ_1p20V_25C   0.2     0.08738       11.99        31.35       0.4369      0.0651
Metal3     typ_1p20V_125C  0.2     0.1184        11.99        31.35       0.5922      0.0651
Metal4     typ_1p20V_25C   0.2     0.08738       8.948        29.08       0.4369      0.05996
Metal4     typ_1p20V_125C  0.2     0.1184        8.948        29.08       0.5922      0.05996
Metal5     typ_1p20V_25C   0.2     0.08738       7.136        27.53       0.4369      0.05648
Metal5     typ_1p20V_125C  0.2     0.1184        7.136        27.53       0.5922      0.05648
TopMetal1  typ_1p20V_25C   1.5     0.01787       5.649        37.38       0.01192     0.08324
TopMetal1  typ_1p20V_125C  1.5     0.02423       5.649        37.38       0.01615     0.08324
TopMetal2  typ_1p20V_25C   2       0.01092       3.233        31.18       0.005461    0.06882
TopMetal2  typ_1p20V_125C  2       0.01481       3.233        31.18       0.007403    0.06882
=========  ==============  ======  ============  ===========  ==========  ==========  =========

The comparison with Magic, from the wire checks at commit 78ce98a, is listed below. Each
error is (model - Magic) / Magic. The gated rows are held to the limit, and the others are
reported only.

==========  =========  ======  =============  ===========  ============  ===========  ==============  =============  ========
kit         layer      W (um)  R Magic (ohm)  R error (%)  C Magic (fF)  C error (%)  T50 Magic (ps)  T50 error (%)  gate
==========  =========  ======  =============  ===========  ============  ===========  ==============  =============  ========
sky130A     li1        0.17    75294.1        +0.000       87.7021       -0.023       3135.06         +0.002         gated
sky130A     li1        0.51    25098          +0.000       100.31        -0.053       1223.69         -0.027         gated
sky130A     met1       0.14    892.862        -0.001       84.7606       -0.021       102.577         -0.031         gated
sky130A     met1       0.42    297.624        -0.002       92.0017       -0.044       83.9153         -0.047         gated
sky130A     met2       0.14    892.862        -0.001       77.9806       -0.116       95.4724         -0.112         gated
sky130A     met2       0.42    297.624        -0.002       82.9017       -0.323       76.5281         -0.291         gated
sky130A     met3       0.3     156.672        -0.003       85.7156       -0.030       72.9135         -0.031         gated
sky130A     met3       0.9     52.2272        -0.010       93.1868       -0.079       73.87           -0.073         gated
sky130A     met4       0.3     156.672        -0.003       75.908        -0.041       65.5023         -0.040         gated
sky130A     met4       0.9     52.2272        -0.010       81.004        -0.096       65.1716         -0.087         gated
sky130A     met5       1.6     18.13          -1.751       87.9363       -0.138       68.6608         -0.144         gated
sky130A     met5       4.8     6.04667        -1.805       108.41        -0.340       82.3837         -0.318         gated
ihp-sg13g2  Metal1     0.16    687.505        -0.001       84.7851       -0.015       94.1623         -0.025         reported
ihp-sg13g2  Metal1     0.48    229.172        -0.002       96.0152       -0.040       84.0292         -0.042         reported
ihp-sg13g2  Metal2     0.2     440.005        -0.001       73.2459       -0.019       73.9289         -0.025         reported
ihp-sg13g2  Metal2     0.6     146.672        -0.004       80.5458       -0.052       68.6086         -0.050         reported
ihp-sg13g2  Metal3     0.2     440.005        -0.001       65.1153       -0.019       66.8663         -0.025         reported
ihp-sg13g2  Metal3     0.6     146.672        -0.004       69.938        -0.054       60.6348         -0.051         reported
ihp-sg13g2  Metal4     0.2     440.005        -0.001       59.9672       -0.019       62.3936         -0.025         reported
ihp-sg13g2  Metal4     0.6     146.672        -0.004       63.5697       -0.055       55.8475         -0.051         reported
ihp-sg13g2  Metal5     0.2     440.005        -0.001       56.4922       -0.019       59.3741         -0.024         reported
ihp-sg13g2  Metal5     0.6     146.672        -0.004       59.3686       -0.056       52.6892         -0.051         reported
ihp-sg13g2  TopMetal1  1.5     12.005         -0.042       83.3516       -0.134       65.1986         -0.121         reported
ihp-sg13g2  TopMetal1  4.5     4.005          -0.125       100.52        -0.332       76.7981         -0.302         reported
ihp-sg13g2  TopMetal2  2       5.505          -0.091       68.9407       -0.181       54.9115         -0.158         reported
ihp-sg13g2  TopMetal2  6       1.83833        -0.272       82.1221       -0.456       63.9285         -0.406         reported
==========  =========  ======  =============  ===========  ============  ===========  ==============  =============  ========
