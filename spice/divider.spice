* divider: cml divide-by-2 from the tank, converter, four tspc divide-by-2 stages (n = 32)
.subckt divider inp inn vcm fb ibias_div ibias_c2c vdd vss
xcml inp inn vcm divp divn ibias_div vdd vss cmldiv2
xc2c divp divn clk2 ibias_c2c vdd vss cml2cmos
xt1 clk2 clk4 clk4b vdd vss tspc2
xt2 clk4 clk8 clk8b vdd vss tspc2
xt3 clk8 clk16 clk16b vdd vss tspc2
xt4 clk16 fb fbb vdd vss tspc2
.ends divider
