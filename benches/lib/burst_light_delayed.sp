* Burst light, 0 to 1, written by make light-burst (tools/prbs.py --pattern burst --delayed): dark until
* 20 ns, then 128 bits of 1010 from a one and 160 payload bits, PRBS7 from the all-ones state,
* 2500 ps a bit, 250 ps linear edges
* The parameter delay shifts the whole pattern later.
.subckt cpr_burst_light_delayed light vss params: delay=0
Vlight light vss pwl(
+ 0.000000e+00 0
+ 1.987500e-08 0
+ 2.012500e-08 1
+ 2.237500e-08 1
+ 2.262500e-08 0
+ 2.487500e-08 0
+ 2.512500e-08 1
+ 2.737500e-08 1
+ 2.762500e-08 0
+ 2.987500e-08 0
+ 3.012500e-08 1
+ 3.237500e-08 1
+ 3.262500e-08 0
+ 3.487500e-08 0
+ 3.512500e-08 1
+ 3.737500e-08 1
+ 3.762500e-08 0
+ 3.987500e-08 0
+ 4.012500e-08 1
+ 4.237500e-08 1
+ 4.262500e-08 0
+ 4.487500e-08 0
+ 4.512500e-08 1
+ 4.737500e-08 1
+ 4.762500e-08 0
+ 4.987500e-08 0
+ 5.012500e-08 1
+ 5.237500e-08 1
+ 5.262500e-08 0
+ 5.487500e-08 0
+ 5.512500e-08 1
+ 5.737500e-08 1
+ 5.762500e-08 0
+ 5.987500e-08 0
+ 6.012500e-08 1
+ 6.237500e-08 1
+ 6.262500e-08 0
+ 6.487500e-08 0
+ 6.512500e-08 1
+ 6.737500e-08 1
+ 6.762500e-08 0
+ 6.987500e-08 0
+ 7.012500e-08 1
+ 7.237500e-08 1
+ 7.262500e-08 0
+ 7.487500e-08 0
+ 7.512500e-08 1
+ 7.737500e-08 1
+ 7.762500e-08 0
+ 7.987500e-08 0
+ 8.012500e-08 1
+ 8.237500e-08 1
+ 8.262500e-08 0
+ 8.487500e-08 0
+ 8.512500e-08 1
+ 8.737500e-08 1
+ 8.762500e-08 0
+ 8.987500e-08 0
+ 9.012500e-08 1
+ 9.237500e-08 1
+ 9.262500e-08 0
+ 9.487500e-08 0
+ 9.512500e-08 1
+ 9.737500e-08 1
+ 9.762500e-08 0
+ 9.987500e-08 0
+ 1.001250e-07 1
+ 1.023750e-07 1
+ 1.026250e-07 0
+ 1.048750e-07 0
+ 1.051250e-07 1
+ 1.073750e-07 1
+ 1.076250e-07 0
+ 1.098750e-07 0
+ 1.101250e-07 1
+ 1.123750e-07 1
+ 1.126250e-07 0
+ 1.148750e-07 0
+ 1.151250e-07 1
+ 1.173750e-07 1
+ 1.176250e-07 0
+ 1.198750e-07 0
+ 1.201250e-07 1
+ 1.223750e-07 1
+ 1.226250e-07 0
+ 1.248750e-07 0
+ 1.251250e-07 1
+ 1.273750e-07 1
+ 1.276250e-07 0
+ 1.298750e-07 0
+ 1.301250e-07 1
+ 1.323750e-07 1
+ 1.326250e-07 0
+ 1.348750e-07 0
+ 1.351250e-07 1
+ 1.373750e-07 1
+ 1.376250e-07 0
+ 1.398750e-07 0
+ 1.401250e-07 1
+ 1.423750e-07 1
+ 1.426250e-07 0
+ 1.448750e-07 0
+ 1.451250e-07 1
+ 1.473750e-07 1
+ 1.476250e-07 0
+ 1.498750e-07 0
+ 1.501250e-07 1
+ 1.523750e-07 1
+ 1.526250e-07 0
+ 1.548750e-07 0
+ 1.551250e-07 1
+ 1.573750e-07 1
+ 1.576250e-07 0
+ 1.598750e-07 0
+ 1.601250e-07 1
+ 1.623750e-07 1
+ 1.626250e-07 0
+ 1.648750e-07 0
+ 1.651250e-07 1
+ 1.673750e-07 1
+ 1.676250e-07 0
+ 1.698750e-07 0
+ 1.701250e-07 1
+ 1.723750e-07 1
+ 1.726250e-07 0
+ 1.748750e-07 0
+ 1.751250e-07 1
+ 1.773750e-07 1
+ 1.776250e-07 0
+ 1.798750e-07 0
+ 1.801250e-07 1
+ 1.823750e-07 1
+ 1.826250e-07 0
+ 1.848750e-07 0
+ 1.851250e-07 1
+ 1.873750e-07 1
+ 1.876250e-07 0
+ 1.898750e-07 0
+ 1.901250e-07 1
+ 1.923750e-07 1
+ 1.926250e-07 0
+ 1.948750e-07 0
+ 1.951250e-07 1
+ 1.973750e-07 1
+ 1.976250e-07 0
+ 1.998750e-07 0
+ 2.001250e-07 1
+ 2.023750e-07 1
+ 2.026250e-07 0
+ 2.048750e-07 0
+ 2.051250e-07 1
+ 2.073750e-07 1
+ 2.076250e-07 0
+ 2.098750e-07 0
+ 2.101250e-07 1
+ 2.123750e-07 1
+ 2.126250e-07 0
+ 2.148750e-07 0
+ 2.151250e-07 1
+ 2.173750e-07 1
+ 2.176250e-07 0
+ 2.198750e-07 0
+ 2.201250e-07 1
+ 2.223750e-07 1
+ 2.226250e-07 0
+ 2.248750e-07 0
+ 2.251250e-07 1
+ 2.273750e-07 1
+ 2.276250e-07 0
+ 2.298750e-07 0
+ 2.301250e-07 1
+ 2.323750e-07 1
+ 2.326250e-07 0
+ 2.348750e-07 0
+ 2.351250e-07 1
+ 2.373750e-07 1
+ 2.376250e-07 0
+ 2.398750e-07 0
+ 2.401250e-07 1
+ 2.423750e-07 1
+ 2.426250e-07 0
+ 2.448750e-07 0
+ 2.451250e-07 1
+ 2.473750e-07 1
+ 2.476250e-07 0
+ 2.498750e-07 0
+ 2.501250e-07 1
+ 2.523750e-07 1
+ 2.526250e-07 0
+ 2.548750e-07 0
+ 2.551250e-07 1
+ 2.573750e-07 1
+ 2.576250e-07 0
+ 2.598750e-07 0
+ 2.601250e-07 1
+ 2.623750e-07 1
+ 2.626250e-07 0
+ 2.648750e-07 0
+ 2.651250e-07 1
+ 2.673750e-07 1
+ 2.676250e-07 0
+ 2.698750e-07 0
+ 2.701250e-07 1
+ 2.723750e-07 1
+ 2.726250e-07 0
+ 2.748750e-07 0
+ 2.751250e-07 1
+ 2.773750e-07 1
+ 2.776250e-07 0
+ 2.798750e-07 0
+ 2.801250e-07 1
+ 2.823750e-07 1
+ 2.826250e-07 0
+ 2.848750e-07 0
+ 2.851250e-07 1
+ 2.873750e-07 1
+ 2.876250e-07 0
+ 2.898750e-07 0
+ 2.901250e-07 1
+ 2.923750e-07 1
+ 2.926250e-07 0
+ 2.948750e-07 0
+ 2.951250e-07 1
+ 2.973750e-07 1
+ 2.976250e-07 0
+ 2.998750e-07 0
+ 3.001250e-07 1
+ 3.023750e-07 1
+ 3.026250e-07 0
+ 3.048750e-07 0
+ 3.051250e-07 1
+ 3.073750e-07 1
+ 3.076250e-07 0
+ 3.098750e-07 0
+ 3.101250e-07 1
+ 3.123750e-07 1
+ 3.126250e-07 0
+ 3.148750e-07 0
+ 3.151250e-07 1
+ 3.173750e-07 1
+ 3.176250e-07 0
+ 3.198750e-07 0
+ 3.201250e-07 1
+ 3.223750e-07 1
+ 3.226250e-07 0
+ 3.248750e-07 0
+ 3.251250e-07 1
+ 3.273750e-07 1
+ 3.276250e-07 0
+ 3.298750e-07 0
+ 3.301250e-07 1
+ 3.323750e-07 1
+ 3.326250e-07 0
+ 3.348750e-07 0
+ 3.351250e-07 1
+ 3.373750e-07 1
+ 3.376250e-07 0
+ 3.398750e-07 0
+ 3.401250e-07 1
+ 3.573750e-07 1
+ 3.576250e-07 0
+ 3.723750e-07 0
+ 3.726250e-07 1
+ 3.748750e-07 1
+ 3.751250e-07 0
+ 3.873750e-07 0
+ 3.876250e-07 1
+ 3.923750e-07 1
+ 3.926250e-07 0
+ 4.023750e-07 0
+ 4.026250e-07 1
+ 4.048750e-07 1
+ 4.051250e-07 0
+ 4.073750e-07 0
+ 4.076250e-07 1
+ 4.098750e-07 1
+ 4.101250e-07 0
+ 4.173750e-07 0
+ 4.176250e-07 1
+ 4.273750e-07 1
+ 4.276250e-07 0
+ 4.323750e-07 0
+ 4.326250e-07 1
+ 4.348750e-07 1
+ 4.351250e-07 0
+ 4.423750e-07 0
+ 4.426250e-07 1
+ 4.448750e-07 1
+ 4.451250e-07 0
+ 4.473750e-07 0
+ 4.476250e-07 1
+ 4.523750e-07 1
+ 4.526250e-07 0
+ 4.573750e-07 0
+ 4.576250e-07 1
+ 4.648750e-07 1
+ 4.651250e-07 0
+ 4.673750e-07 0
+ 4.676250e-07 1
+ 4.698750e-07 1
+ 4.701250e-07 0
+ 4.723750e-07 0
+ 4.726250e-07 1
+ 4.748750e-07 1
+ 4.751250e-07 0
+ 4.798750e-07 0
+ 4.801250e-07 1
+ 4.923750e-07 1
+ 4.926250e-07 0
+ 4.948750e-07 0
+ 4.951250e-07 1
+ 4.973750e-07 1
+ 4.976250e-07 0
+ 5.073750e-07 0
+ 5.076250e-07 1
+ 5.148750e-07 1
+ 5.151250e-07 0
+ 5.223750e-07 0
+ 5.226250e-07 1
+ 5.248750e-07 1
+ 5.251250e-07 0
+ 5.298750e-07 0
+ 5.301250e-07 1
+ 5.323750e-07 1
+ 5.326250e-07 0
+ 5.373750e-07 0
+ 5.376250e-07 1
+ 5.423750e-07 1
+ 5.426250e-07 0
+ 5.448750e-07 0
+ 5.451250e-07 1
+ 5.498750e-07 1
+ 5.501250e-07 0
+ 5.523750e-07 0
+ 5.526250e-07 1
+ 5.548750e-07 1
+ 5.551250e-07 0
+ 5.573750e-07 0
+ 5.576250e-07 1
+ 5.623750e-07 1
+ 5.626250e-07 0
+ 5.648750e-07 0
+ 5.651250e-07 1
+ 5.748750e-07 1
+ 5.751250e-07 0
+ 5.773750e-07 0
+ 5.776250e-07 1
+ 5.823750e-07 1
+ 5.826250e-07 0
+ 5.898750e-07 0
+ 5.901250e-07 1
+ 5.948750e-07 1
+ 5.951250e-07 0
+ 5.973750e-07 0
+ 5.976250e-07 1
+ 5.998750e-07 1
+ 6.001250e-07 0
+ 6.048750e-07 0
+ 6.051250e-07 1
+ 6.073750e-07 1
+ 6.076250e-07 0
+ 6.098750e-07 0
+ 6.101250e-07 1
+ 6.173750e-07 1
+ 6.176250e-07 0
+ 6.198750e-07 0
+ 6.201250e-07 1
+ 6.273750e-07 1
+ 6.276250e-07 0
+ 6.323750e-07 0
+ 6.326250e-07 1
+ 6.373750e-07 1
+ 6.376250e-07 0
+ 6.423750e-07 0
+ 6.426250e-07 1
+ 6.448750e-07 1
+ 6.451250e-07 0
+ 6.473750e-07 0
+ 6.476250e-07 1
+ 6.498750e-07 1
+ 6.501250e-07 0
+ 6.523750e-07 0
+ 6.526250e-07 1
+ 6.548750e-07 1
+ 6.551250e-07 0
+ 6.573750e-07 0
+ 6.576250e-07 1
+ 6.748750e-07 1
+ 6.751250e-07 0
+ 6.898750e-07 0
+ 6.901250e-07 1
+ 6.923750e-07 1
+ 6.926250e-07 0
+ 7.048750e-07 0
+ 7.051250e-07 1
+ 7.098750e-07 1
+ 7.101250e-07 0
+ 7.198750e-07 0
+ 7.201250e-07 1
+ 7.223750e-07 1
+ 7.226250e-07 0
+ 7.248750e-07 0
+ 7.251250e-07 1
+ 7.273750e-07 1
+ 7.276250e-07 0
+ 7.348750e-07 0
+ 7.351250e-07 1
+ 7.400000e-07 1
+ ) td={delay}
.ends cpr_burst_light_delayed
