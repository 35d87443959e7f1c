* model figures at tt from the block simulations of model/blocks.py
.param zm_rin = 1.020000e+03
.param zm_rf = 4.080000e+03
.param zm_ron = 1.380000e+01
