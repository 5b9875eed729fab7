* Q of 10 at 7.25 GHz: the series part alone has Q = 91, so the parallel
* resistor carries the rest of the loss and sets Q = 6 at 0.5 GHz and 4 at 20 GHz.
.subckt inductor a b l=1n
.param rdc={0.5*l/1n}
.param xl={2*3.14159265*7.25e9*l}
.param rpar={xl/(0.1 - rdc/xl)}
L1 a m {l}
R1 m b {rdc}
R2 a b {rpar}
.ends inductor
