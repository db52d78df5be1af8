The linear summary of every driver model at both corners, from the run at commit 78ce98a,
is listed below. Ro is taken at the middle slew of each cell's grid, the guess is Vdd / (2
Isat), and each ratio is the guess over Ro. Cp is the mean of both edges.

=========================  ==============  =============  =============  ================  ==========  ================  ==========  =======  =======
cell                       corner          Ro rise (ohm)  Ro fall (ohm)  guess rise (ohm)  ratio rise  guess fall (ohm)  ratio fall  Co (fF)  Cp (fF)
=========================  ==============  =============  =============  ================  ==========  ================  ==========  =======  =======
sky130_fd_sc_hd__buf_16    tt_025C_1v80    667.0          297.7          420.6             0.63        189.9             0.64        12.338   10.139
sky130_fd_sc_hd__buf_16    tt_125C_1v80    596.8          337.9          377.1             0.63        217.6             0.64        12.858   10.433
sky130_fd_sc_hd__clkinv_4  tt_025C_1v80    1827.9         1920.4         1121.6            0.61        1213.8            0.63        8.991    2.769
sky130_fd_sc_hd__clkinv_4  tt_125C_1v80    1649.0         2141.7         1005.6            0.61        1366.6            0.64        9.480    2.869
sky130_fd_sc_hd__inv_2     tt_025C_1v80    5398.2         2504.4         3364.9            0.62        1519.5            0.61        4.113    1.267
sky130_fd_sc_hd__inv_2     tt_125C_1v80    4866.3         2837.9         3016.9            0.62        1740.7            0.61        4.286    1.304
sky130_fd_sc_hd__inv_8     tt_025C_1v80    1362.6         646.9          841.2             0.62        379.9             0.59        16.451   5.069
sky130_fd_sc_hd__inv_8     tt_125C_1v80    1229.8         728.0          754.2             0.61        435.2             0.60        17.148   5.217
sg13g2_buf_8               typ_1p20V_25C   500.0          401.0          316.8             0.63        258.6             0.64        9.690    9.244
sg13g2_buf_8               typ_1p20V_125C  518.0          441.4          326.8             0.63        283.3             0.64        9.680    9.315
sg13g2_inv_1               typ_1p20V_25C   4143.0         3343.4         2534.7            0.61        2069.2            0.62        3.748    1.661
sg13g2_inv_1               typ_1p20V_125C  4280.0         3656.2         2614.5            0.61        2266.2            0.62        3.747    1.683
=========================  ==============  =============  =============  ================  ==========  ================  ==========  =======  =======
