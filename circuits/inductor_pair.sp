* Two halves of a centre-tapped inductor, each with the loss of circuits/inductor.sp taken at
* its differential inductance l (1 + k), Q of 10 at 7.25 GHz. The common mode sees l (1 - k).
.subckt inductor_pair a centre b l=1n k=0.6
.param rdc={0.5*l/1n}
.param xl={2*3.14159265*7.25e9*l*(1 + k)}
.param rpar={xl/(0.1 - rdc/xl)}

* WINDING
* The dots follow one winding from a through the centre to b, so a differential current aids.
La a ma {l}
Lb mb b {l}
Kab La Lb {k}
Ra ma centre {rdc}
Rb centre mb {rdc}

* LOSS
Rpa a centre {rpar}
Rpb b centre {rpar}
.ends inductor_pair
