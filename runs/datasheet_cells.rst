The input capacitance of each cell and its delays at an input slew of 0.1 ns and a load of 10 fF,
from the run at commit 78ce98a, are listed below.

=========================  ==============  ===========  ===========  ==============  ==============
cell                       corner          C rise (fF)  C fall (fF)  cell_rise (ps)  cell_fall (ps)
=========================  ==============  ===========  ===========  ==============  ==============
sky130_fd_sc_hd__buf_16    tt_025C_1v80    12.339       12.338       79.17           114.66
sky130_fd_sc_hd__buf_16    tt_125C_1v80    12.854       12.861       79.71           104.72
sky130_fd_sc_hd__clkinv_4  tt_025C_1v80    8.991        8.991        61.04           52.03
sky130_fd_sc_hd__clkinv_4  tt_125C_1v80    9.482        9.479        49.24           53.75
sky130_fd_sc_hd__inv_2     tt_025C_1v80    4.113        4.113        92.80           53.59
sky130_fd_sc_hd__inv_2     tt_125C_1v80    4.286        4.287        81.57           55.39
sky130_fd_sc_hd__inv_8     tt_025C_1v80    16.451       16.451       59.06           28.74
sky130_fd_sc_hd__inv_8     tt_125C_1v80    17.148       17.148       48.02           29.33
sg13g2_buf_8               typ_1p20V_25C   9.690        9.690        83.48           90.02
sg13g2_buf_8               typ_1p20V_125C  9.680        9.680        81.61           86.63
sg13g2_inv_1               typ_1p20V_25C   3.749        3.747        79.32           73.93
sg13g2_inv_1               typ_1p20V_125C  3.746        3.748        76.77           72.91
=========================  ==============  ===========  ===========  ==============  ==============
