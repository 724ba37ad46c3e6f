# yd_seq clock tree setting
# CLK drives only the enables of the latches: the macro's clock wire is the
# tree, so CTS leaves the net as synthesised.
set_cts_config -skip_nets [get_nets CLK]
