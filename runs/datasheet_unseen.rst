The worst unseen-point error of every cell and corner, as a share of the bound (5% or 2
ps, whichever is larger), from the run at commit 78ce98a, is listed below with the buffer
as the receiver of an inverter.

===================================  ==============  ===========  ==================================================  =====
cell                                 corner          worst share  at                                                  gate
===================================  ==============  ===========  ==================================================  =====
sky130_fd_sc_hd__buf_16              tt_025C_1v80    0.181        rise delay at 4632 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__buf_16              tt_125C_1v80    0.069        rise slew at 722.3 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__clkinv_4            tt_025C_1v80    0.087        rise slew at 312.6 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__clkinv_4            tt_125C_1v80    0.053        rise slew at 108 ps, 100 um, 2 fF                   gated
sky130_fd_sc_hd__inv_2               tt_025C_1v80    0.047        rise slew at 639.5 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__inv_2               tt_125C_1v80    0.031        fall delay at 1308 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__inv_8               tt_025C_1v80    0.059        rise slew at 312.6 ps, 100 um, 2 fF                 gated
sky130_fd_sc_hd__inv_8               tt_125C_1v80    0.049        rise slew at 108 ps, 100 um, 2 fF                   gated
sky130_fd_sc_hd__buf_16 as receiver  tt_025C_1v80    0.062        behind sky130_fd_sc_hd__inv_2 over 3000 um of met1  gated
sky130_fd_sc_hd__buf_16 as receiver  tt_125C_1v80    0.018        behind sky130_fd_sc_hd__inv_2 over 3000 um of met1  gated
sg13g2_buf_8                         typ_1p20V_25C   0.123        rise delay at 28.04 ps, 100 um, 2 fF                gated
sg13g2_buf_8                         typ_1p20V_125C  0.106        rise delay at 28.04 ps, 100 um, 2 fF                gated
sg13g2_inv_1                         typ_1p20V_25C   0.176        fall delay at 28.04 ps, 100 um, 2 fF                gated
sg13g2_inv_1                         typ_1p20V_125C  0.157        fall delay at 28.04 ps, 100 um, 2 fF                gated
sg13g2_buf_8 as receiver             typ_1p20V_25C   0.088        behind sg13g2_inv_1 over 3000 um of Metal2          gated
sg13g2_buf_8 as receiver             typ_1p20V_125C  0.071        behind sg13g2_inv_1 over 3000 um of Metal2          gated
===================================  ==============  ===========  ==================================================  =====
