The delays of the sky130A cells at an input slew of 0.1 ns and a load of 10 fF, from the
kit's own sky130_fd_sc_hd__tt_025C_1v80 and sky130_fd_sc_hd__tt_100C_1v80 tables and from
the run at commit 78ce98a at tt_025C_1v80 and tt_125C_1v80, are listed below. Each change
is the hot value less the cool one, relative to the cool one.

=========================  =========  =============  ==============  ==============  =============  ==============  ==============  ==============
cell                       table      kit 25 C (ps)  kit 100 C (ps)  kit change (%)  own 25 C (ps)  own 125 C (ps)  own change (%)  same direction
=========================  =========  =============  ==============  ==============  =============  ==============  ==============  ==============
sky130_fd_sc_hd__buf_16    cell_rise  108.58         107.89          -0.6            79.17          79.71           +0.7            no
sky130_fd_sc_hd__buf_16    cell_fall  146.86         138.76          -5.5            114.66         104.72          -8.7            yes
sky130_fd_sc_hd__clkinv_4  cell_rise  66.91          58.25           -12.9           61.04          49.24           -19.3           yes
sky130_fd_sc_hd__clkinv_4  cell_fall  59.18          60.88           +2.9            52.03          53.75           +3.3            yes
sky130_fd_sc_hd__inv_2     cell_rise  87.00          79.34           -8.8            92.80          81.57           -12.1           yes
sky130_fd_sc_hd__inv_2     cell_fall  54.89          57.23           +4.3            53.59          55.39           +3.4            yes
sky130_fd_sc_hd__inv_8     cell_rise  67.09          59.33           -11.6           59.06          48.02           -18.7           yes
sky130_fd_sc_hd__inv_8     cell_fall  33.47          34.08           +1.8            28.74          29.33           +2.1            yes
=========================  =========  =============  ==============  ==============  =============  ==============  ==============  ==============
