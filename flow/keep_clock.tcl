# a buffer ahead of the clock gate would keep switching in power-down and draw about 1.9 uA, so repair leaves the raw clock alone
set_dont_touch [get_nets clk]
