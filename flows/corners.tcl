################################################################
# corners.tcl  kits, corners and layers of every flow
################################################################

read_kit sky130A
define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25
define_corner tt_125C_1v80 -process tt -voltage 1.8 -temperature 125
read_layers

read_kit ihp-sg13g2
define_corner typ_1p20V_25C  -process tt -voltage 1.2 -temperature 25
define_corner typ_1p20V_125C -process tt -voltage 1.2 -temperature 125
read_layers
