****************************************************************
* driver_stages.spice  cells for the stage splitter
****************************************************************

* two stages, three pull-downs on the output of which one is wider
.subckt case_buffer A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
X5 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends

* two-input NAND: the pull-down is a series stack
.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A stack VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* one gate net driving two nets
.subckt case_fork A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a stage with no pull-up
.subckt case_open_drain A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* the second stage hangs on the input, not on the first stage
.subckt case_broken A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X other VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X other VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a gate tied to a supply
.subckt case_tied A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a resistor in the cell
.subckt case_resistor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
R0 Y VGND 1e9
.ends

* an inverter whose drain net is not the output
.subckt case_short A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a subcircuit left open
.subckt case_unended A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
