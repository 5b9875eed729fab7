* default code, the trim search's pick at tt
.param code=10

Vcode0 code0_drive 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3_drive 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k
