* PRBS7 light, 0 to 1, written by tools/prbs.py: 12 periods from 10 ns,
* 2500 ps a bit, 250 ps linear edges (150 ps from 20 to 80 %)
.subckt cpr_prbs7_light light vss
Vlight light vss pwl(
+ 0.000000e+00 0.5
+ 9.875000e-09 0.5
+ 1.012500e-08 1
+ 2.737500e-08 1
+ 2.762500e-08 0
+ 4.237500e-08 0
+ 4.262500e-08 1
+ 4.487500e-08 1
+ 4.512500e-08 0
+ 5.737500e-08 0
+ 5.762500e-08 1
+ 6.237500e-08 1
+ 6.262500e-08 0
+ 7.237500e-08 0
+ 7.262500e-08 1
+ 7.487500e-08 1
+ 7.512500e-08 0
+ 7.737500e-08 0
+ 7.762500e-08 1
+ 7.987500e-08 1
+ 8.012500e-08 0
+ 8.737500e-08 0
+ 8.762500e-08 1
+ 9.737500e-08 1
+ 9.762500e-08 0
+ 1.023750e-07 0
+ 1.026250e-07 1
+ 1.048750e-07 1
+ 1.051250e-07 0
+ 1.123750e-07 0
+ 1.126250e-07 1
+ 1.148750e-07 1
+ 1.151250e-07 0
+ 1.173750e-07 0
+ 1.176250e-07 1
+ 1.223750e-07 1
+ 1.226250e-07 0
+ 1.273750e-07 0
+ 1.276250e-07 1
+ 1.348750e-07 1
+ 1.351250e-07 0
+ 1.373750e-07 0
+ 1.376250e-07 1
+ 1.398750e-07 1
+ 1.401250e-07 0
+ 1.423750e-07 0
+ 1.426250e-07 1
+ 1.448750e-07 1
+ 1.451250e-07 0
+ 1.498750e-07 0
+ 1.501250e-07 1
+ 1.623750e-07 1
+ 1.626250e-07 0
+ 1.648750e-07 0
+ 1.651250e-07 1
+ 1.673750e-07 1
+ 1.676250e-07 0
+ 1.773750e-07 0
+ 1.776250e-07 1
+ 1.848750e-07 1
+ 1.851250e-07 0
+ 1.923750e-07 0
+ 1.926250e-07 1
+ 1.948750e-07 1
+ 1.951250e-07 0
+ 1.998750e-07 0
+ 2.001250e-07 1
+ 2.023750e-07 1
+ 2.026250e-07 0
+ 2.073750e-07 0
+ 2.076250e-07 1
+ 2.123750e-07 1
+ 2.126250e-07 0
+ 2.148750e-07 0
+ 2.151250e-07 1
+ 2.198750e-07 1
+ 2.201250e-07 0
+ 2.223750e-07 0
+ 2.226250e-07 1
+ 2.248750e-07 1
+ 2.251250e-07 0
+ 2.273750e-07 0
+ 2.276250e-07 1
+ 2.323750e-07 1
+ 2.326250e-07 0
+ 2.348750e-07 0
+ 2.351250e-07 1
+ 2.448750e-07 1
+ 2.451250e-07 0
+ 2.473750e-07 0
+ 2.476250e-07 1
+ 2.523750e-07 1
+ 2.526250e-07 0
+ 2.598750e-07 0
+ 2.601250e-07 1
+ 2.648750e-07 1
+ 2.651250e-07 0
+ 2.673750e-07 0
+ 2.676250e-07 1
+ 2.698750e-07 1
+ 2.701250e-07 0
+ 2.748750e-07 0
+ 2.751250e-07 1
+ 2.773750e-07 1
+ 2.776250e-07 0
+ 2.798750e-07 0
+ 2.801250e-07 1
+ 2.873750e-07 1
+ 2.876250e-07 0
+ 2.898750e-07 0
+ 2.901250e-07 1
+ 2.973750e-07 1
+ 2.976250e-07 0
+ 3.023750e-07 0
+ 3.026250e-07 1
+ 3.073750e-07 1
+ 3.076250e-07 0
+ 3.123750e-07 0
+ 3.126250e-07 1
+ 3.148750e-07 1
+ 3.151250e-07 0
+ 3.173750e-07 0
+ 3.176250e-07 1
+ 3.198750e-07 1
+ 3.201250e-07 0
+ 3.223750e-07 0
+ 3.226250e-07 1
+ 3.248750e-07 1
+ 3.251250e-07 0
+ 3.273750e-07 0
+ 3.276250e-07 1
+ 3.448750e-07 1
+ 3.451250e-07 0
+ 3.598750e-07 0
+ 3.601250e-07 1
+ 3.623750e-07 1
+ 3.626250e-07 0
+ 3.748750e-07 0
+ 3.751250e-07 1
+ 3.798750e-07 1
+ 3.801250e-07 0
+ 3.898750e-07 0
+ 3.901250e-07 1
+ 3.923750e-07 1
+ 3.926250e-07 0
+ 3.948750e-07 0
+ 3.951250e-07 1
+ 3.973750e-07 1
+ 3.976250e-07 0
+ 4.048750e-07 0
+ 4.051250e-07 1
+ 4.148750e-07 1
+ 4.151250e-07 0
+ 4.198750e-07 0
+ 4.201250e-07 1
+ 4.223750e-07 1
+ 4.226250e-07 0
+ 4.298750e-07 0
+ 4.301250e-07 1
+ 4.323750e-07 1
+ 4.326250e-07 0
+ 4.348750e-07 0
+ 4.351250e-07 1
+ 4.398750e-07 1
+ 4.401250e-07 0
+ 4.448750e-07 0
+ 4.451250e-07 1
+ 4.523750e-07 1
+ 4.526250e-07 0
+ 4.548750e-07 0
+ 4.551250e-07 1
+ 4.573750e-07 1
+ 4.576250e-07 0
+ 4.598750e-07 0
+ 4.601250e-07 1
+ 4.623750e-07 1
+ 4.626250e-07 0
+ 4.673750e-07 0
+ 4.676250e-07 1
+ 4.798750e-07 1
+ 4.801250e-07 0
+ 4.823750e-07 0
+ 4.826250e-07 1
+ 4.848750e-07 1
+ 4.851250e-07 0
+ 4.948750e-07 0
+ 4.951250e-07 1
+ 5.023750e-07 1
+ 5.026250e-07 0
+ 5.098750e-07 0
+ 5.101250e-07 1
+ 5.123750e-07 1
+ 5.126250e-07 0
+ 5.173750e-07 0
+ 5.176250e-07 1
+ 5.198750e-07 1
+ 5.201250e-07 0
+ 5.248750e-07 0
+ 5.251250e-07 1
+ 5.298750e-07 1
+ 5.301250e-07 0
+ 5.323750e-07 0
+ 5.326250e-07 1
+ 5.373750e-07 1
+ 5.376250e-07 0
+ 5.398750e-07 0
+ 5.401250e-07 1
+ 5.423750e-07 1
+ 5.426250e-07 0
+ 5.448750e-07 0
+ 5.451250e-07 1
+ 5.498750e-07 1
+ 5.501250e-07 0
+ 5.523750e-07 0
+ 5.526250e-07 1
+ 5.623750e-07 1
+ 5.626250e-07 0
+ 5.648750e-07 0
+ 5.651250e-07 1
+ 5.698750e-07 1
+ 5.701250e-07 0
+ 5.773750e-07 0
+ 5.776250e-07 1
+ 5.823750e-07 1
+ 5.826250e-07 0
+ 5.848750e-07 0
+ 5.851250e-07 1
+ 5.873750e-07 1
+ 5.876250e-07 0
+ 5.923750e-07 0
+ 5.926250e-07 1
+ 5.948750e-07 1
+ 5.951250e-07 0
+ 5.973750e-07 0
+ 5.976250e-07 1
+ 6.048750e-07 1
+ 6.051250e-07 0
+ 6.073750e-07 0
+ 6.076250e-07 1
+ 6.148750e-07 1
+ 6.151250e-07 0
+ 6.198750e-07 0
+ 6.201250e-07 1
+ 6.248750e-07 1
+ 6.251250e-07 0
+ 6.298750e-07 0
+ 6.301250e-07 1
+ 6.323750e-07 1
+ 6.326250e-07 0
+ 6.348750e-07 0
+ 6.351250e-07 1
+ 6.373750e-07 1
+ 6.376250e-07 0
+ 6.398750e-07 0
+ 6.401250e-07 1
+ 6.423750e-07 1
+ 6.426250e-07 0
+ 6.448750e-07 0
+ 6.451250e-07 1
+ 6.623750e-07 1
+ 6.626250e-07 0
+ 6.773750e-07 0
+ 6.776250e-07 1
+ 6.798750e-07 1
+ 6.801250e-07 0
+ 6.923750e-07 0
+ 6.926250e-07 1
+ 6.973750e-07 1
+ 6.976250e-07 0
+ 7.073750e-07 0
+ 7.076250e-07 1
+ 7.098750e-07 1
+ 7.101250e-07 0
+ 7.123750e-07 0
+ 7.126250e-07 1
+ 7.148750e-07 1
+ 7.151250e-07 0
+ 7.223750e-07 0
+ 7.226250e-07 1
+ 7.323750e-07 1
+ 7.326250e-07 0
+ 7.373750e-07 0
+ 7.376250e-07 1
+ 7.398750e-07 1
+ 7.401250e-07 0
+ 7.473750e-07 0
+ 7.476250e-07 1
+ 7.498750e-07 1
+ 7.501250e-07 0
+ 7.523750e-07 0
+ 7.526250e-07 1
+ 7.573750e-07 1
+ 7.576250e-07 0
+ 7.623750e-07 0
+ 7.626250e-07 1
+ 7.698750e-07 1
+ 7.701250e-07 0
+ 7.723750e-07 0
+ 7.726250e-07 1
+ 7.748750e-07 1
+ 7.751250e-07 0
+ 7.773750e-07 0
+ 7.776250e-07 1
+ 7.798750e-07 1
+ 7.801250e-07 0
+ 7.848750e-07 0
+ 7.851250e-07 1
+ 7.973750e-07 1
+ 7.976250e-07 0
+ 7.998750e-07 0
+ 8.001250e-07 1
+ 8.023750e-07 1
+ 8.026250e-07 0
+ 8.123750e-07 0
+ 8.126250e-07 1
+ 8.198750e-07 1
+ 8.201250e-07 0
+ 8.273750e-07 0
+ 8.276250e-07 1
+ 8.298750e-07 1
+ 8.301250e-07 0
+ 8.348750e-07 0
+ 8.351250e-07 1
+ 8.373750e-07 1
+ 8.376250e-07 0
+ 8.423750e-07 0
+ 8.426250e-07 1
+ 8.473750e-07 1
+ 8.476250e-07 0
+ 8.498750e-07 0
+ 8.501250e-07 1
+ 8.548750e-07 1
+ 8.551250e-07 0
+ 8.573750e-07 0
+ 8.576250e-07 1
+ 8.598750e-07 1
+ 8.601250e-07 0
+ 8.623750e-07 0
+ 8.626250e-07 1
+ 8.673750e-07 1
+ 8.676250e-07 0
+ 8.698750e-07 0
+ 8.701250e-07 1
+ 8.798750e-07 1
+ 8.801250e-07 0
+ 8.823750e-07 0
+ 8.826250e-07 1
+ 8.873750e-07 1
+ 8.876250e-07 0
+ 8.948750e-07 0
+ 8.951250e-07 1
+ 8.998750e-07 1
+ 9.001250e-07 0
+ 9.023750e-07 0
+ 9.026250e-07 1
+ 9.048750e-07 1
+ 9.051250e-07 0
+ 9.098750e-07 0
+ 9.101250e-07 1
+ 9.123750e-07 1
+ 9.126250e-07 0
+ 9.148750e-07 0
+ 9.151250e-07 1
+ 9.223750e-07 1
+ 9.226250e-07 0
+ 9.248750e-07 0
+ 9.251250e-07 1
+ 9.323750e-07 1
+ 9.326250e-07 0
+ 9.373750e-07 0
+ 9.376250e-07 1
+ 9.423750e-07 1
+ 9.426250e-07 0
+ 9.473750e-07 0
+ 9.476250e-07 1
+ 9.498750e-07 1
+ 9.501250e-07 0
+ 9.523750e-07 0
+ 9.526250e-07 1
+ 9.548750e-07 1
+ 9.551250e-07 0
+ 9.573750e-07 0
+ 9.576250e-07 1
+ 9.598750e-07 1
+ 9.601250e-07 0
+ 9.623750e-07 0
+ 9.626250e-07 1
+ 9.798750e-07 1
+ 9.801250e-07 0
+ 9.948750e-07 0
+ 9.951250e-07 1
+ 9.973750e-07 1
+ 9.976250e-07 0
+ 1.009875e-06 0
+ 1.010125e-06 1
+ 1.014875e-06 1
+ 1.015125e-06 0
+ 1.024875e-06 0
+ 1.025125e-06 1
+ 1.027375e-06 1
+ 1.027625e-06 0
+ 1.029875e-06 0
+ 1.030125e-06 1
+ 1.032375e-06 1
+ 1.032625e-06 0
+ 1.039875e-06 0
+ 1.040125e-06 1
+ 1.049875e-06 1
+ 1.050125e-06 0
+ 1.054875e-06 0
+ 1.055125e-06 1
+ 1.057375e-06 1
+ 1.057625e-06 0
+ 1.064875e-06 0
+ 1.065125e-06 1
+ 1.067375e-06 1
+ 1.067625e-06 0
+ 1.069875e-06 0
+ 1.070125e-06 1
+ 1.074875e-06 1
+ 1.075125e-06 0
+ 1.079875e-06 0
+ 1.080125e-06 1
+ 1.087375e-06 1
+ 1.087625e-06 0
+ 1.089875e-06 0
+ 1.090125e-06 1
+ 1.092375e-06 1
+ 1.092625e-06 0
+ 1.094875e-06 0
+ 1.095125e-06 1
+ 1.097375e-06 1
+ 1.097625e-06 0
+ 1.102375e-06 0
+ 1.102625e-06 1
+ 1.114875e-06 1
+ 1.115125e-06 0
+ 1.117375e-06 0
+ 1.117625e-06 1
+ 1.119875e-06 1
+ 1.120125e-06 0
+ 1.129875e-06 0
+ 1.130125e-06 1
+ 1.137375e-06 1
+ 1.137625e-06 0
+ 1.144875e-06 0
+ 1.145125e-06 1
+ 1.147375e-06 1
+ 1.147625e-06 0
+ 1.152375e-06 0
+ 1.152625e-06 1
+ 1.154875e-06 1
+ 1.155125e-06 0
+ 1.159875e-06 0
+ 1.160125e-06 1
+ 1.164875e-06 1
+ 1.165125e-06 0
+ 1.167375e-06 0
+ 1.167625e-06 1
+ 1.172375e-06 1
+ 1.172625e-06 0
+ 1.174875e-06 0
+ 1.175125e-06 1
+ 1.177375e-06 1
+ 1.177625e-06 0
+ 1.179875e-06 0
+ 1.180125e-06 1
+ 1.184875e-06 1
+ 1.185125e-06 0
+ 1.187375e-06 0
+ 1.187625e-06 1
+ 1.197375e-06 1
+ 1.197625e-06 0
+ 1.199875e-06 0
+ 1.200125e-06 1
+ 1.204875e-06 1
+ 1.205125e-06 0
+ 1.212375e-06 0
+ 1.212625e-06 1
+ 1.217375e-06 1
+ 1.217625e-06 0
+ 1.219875e-06 0
+ 1.220125e-06 1
+ 1.222375e-06 1
+ 1.222625e-06 0
+ 1.227375e-06 0
+ 1.227625e-06 1
+ 1.229875e-06 1
+ 1.230125e-06 0
+ 1.232375e-06 0
+ 1.232625e-06 1
+ 1.239875e-06 1
+ 1.240125e-06 0
+ 1.242375e-06 0
+ 1.242625e-06 1
+ 1.249875e-06 1
+ 1.250125e-06 0
+ 1.254875e-06 0
+ 1.255125e-06 1
+ 1.259875e-06 1
+ 1.260125e-06 0
+ 1.264875e-06 0
+ 1.265125e-06 1
+ 1.267375e-06 1
+ 1.267625e-06 0
+ 1.269875e-06 0
+ 1.270125e-06 1
+ 1.272375e-06 1
+ 1.272625e-06 0
+ 1.274875e-06 0
+ 1.275125e-06 1
+ 1.277375e-06 1
+ 1.277625e-06 0
+ 1.279875e-06 0
+ 1.280125e-06 1
+ 1.297375e-06 1
+ 1.297625e-06 0
+ 1.312375e-06 0
+ 1.312625e-06 1
+ 1.314875e-06 1
+ 1.315125e-06 0
+ 1.327375e-06 0
+ 1.327625e-06 1
+ 1.332375e-06 1
+ 1.332625e-06 0
+ 1.342375e-06 0
+ 1.342625e-06 1
+ 1.344875e-06 1
+ 1.345125e-06 0
+ 1.347375e-06 0
+ 1.347625e-06 1
+ 1.349875e-06 1
+ 1.350125e-06 0
+ 1.357375e-06 0
+ 1.357625e-06 1
+ 1.367375e-06 1
+ 1.367625e-06 0
+ 1.372375e-06 0
+ 1.372625e-06 1
+ 1.374875e-06 1
+ 1.375125e-06 0
+ 1.382375e-06 0
+ 1.382625e-06 1
+ 1.384875e-06 1
+ 1.385125e-06 0
+ 1.387375e-06 0
+ 1.387625e-06 1
+ 1.392375e-06 1
+ 1.392625e-06 0
+ 1.397375e-06 0
+ 1.397625e-06 1
+ 1.404875e-06 1
+ 1.405125e-06 0
+ 1.407375e-06 0
+ 1.407625e-06 1
+ 1.409875e-06 1
+ 1.410125e-06 0
+ 1.412375e-06 0
+ 1.412625e-06 1
+ 1.414875e-06 1
+ 1.415125e-06 0
+ 1.419875e-06 0
+ 1.420125e-06 1
+ 1.432375e-06 1
+ 1.432625e-06 0
+ 1.434875e-06 0
+ 1.435125e-06 1
+ 1.437375e-06 1
+ 1.437625e-06 0
+ 1.447375e-06 0
+ 1.447625e-06 1
+ 1.454875e-06 1
+ 1.455125e-06 0
+ 1.462375e-06 0
+ 1.462625e-06 1
+ 1.464875e-06 1
+ 1.465125e-06 0
+ 1.469875e-06 0
+ 1.470125e-06 1
+ 1.472375e-06 1
+ 1.472625e-06 0
+ 1.477375e-06 0
+ 1.477625e-06 1
+ 1.482375e-06 1
+ 1.482625e-06 0
+ 1.484875e-06 0
+ 1.485125e-06 1
+ 1.489875e-06 1
+ 1.490125e-06 0
+ 1.492375e-06 0
+ 1.492625e-06 1
+ 1.494875e-06 1
+ 1.495125e-06 0
+ 1.497375e-06 0
+ 1.497625e-06 1
+ 1.502375e-06 1
+ 1.502625e-06 0
+ 1.504875e-06 0
+ 1.505125e-06 1
+ 1.514875e-06 1
+ 1.515125e-06 0
+ 1.517375e-06 0
+ 1.517625e-06 1
+ 1.522375e-06 1
+ 1.522625e-06 0
+ 1.529875e-06 0
+ 1.530125e-06 1
+ 1.534875e-06 1
+ 1.535125e-06 0
+ 1.537375e-06 0
+ 1.537625e-06 1
+ 1.539875e-06 1
+ 1.540125e-06 0
+ 1.544875e-06 0
+ 1.545125e-06 1
+ 1.547375e-06 1
+ 1.547625e-06 0
+ 1.549875e-06 0
+ 1.550125e-06 1
+ 1.557375e-06 1
+ 1.557625e-06 0
+ 1.559875e-06 0
+ 1.560125e-06 1
+ 1.567375e-06 1
+ 1.567625e-06 0
+ 1.572375e-06 0
+ 1.572625e-06 1
+ 1.577375e-06 1
+ 1.577625e-06 0
+ 1.582375e-06 0
+ 1.582625e-06 1
+ 1.584875e-06 1
+ 1.585125e-06 0
+ 1.587375e-06 0
+ 1.587625e-06 1
+ 1.589875e-06 1
+ 1.590125e-06 0
+ 1.592375e-06 0
+ 1.592625e-06 1
+ 1.594875e-06 1
+ 1.595125e-06 0
+ 1.597375e-06 0
+ 1.597625e-06 1
+ 1.614875e-06 1
+ 1.615125e-06 0
+ 1.629875e-06 0
+ 1.630125e-06 1
+ 1.632375e-06 1
+ 1.632625e-06 0
+ 1.644875e-06 0
+ 1.645125e-06 1
+ 1.649875e-06 1
+ 1.650125e-06 0
+ 1.659875e-06 0
+ 1.660125e-06 1
+ 1.662375e-06 1
+ 1.662625e-06 0
+ 1.664875e-06 0
+ 1.665125e-06 1
+ 1.667375e-06 1
+ 1.667625e-06 0
+ 1.674875e-06 0
+ 1.675125e-06 1
+ 1.684875e-06 1
+ 1.685125e-06 0
+ 1.689875e-06 0
+ 1.690125e-06 1
+ 1.692375e-06 1
+ 1.692625e-06 0
+ 1.699875e-06 0
+ 1.700125e-06 1
+ 1.702375e-06 1
+ 1.702625e-06 0
+ 1.704875e-06 0
+ 1.705125e-06 1
+ 1.709875e-06 1
+ 1.710125e-06 0
+ 1.714875e-06 0
+ 1.715125e-06 1
+ 1.722375e-06 1
+ 1.722625e-06 0
+ 1.724875e-06 0
+ 1.725125e-06 1
+ 1.727375e-06 1
+ 1.727625e-06 0
+ 1.729875e-06 0
+ 1.730125e-06 1
+ 1.732375e-06 1
+ 1.732625e-06 0
+ 1.737375e-06 0
+ 1.737625e-06 1
+ 1.749875e-06 1
+ 1.750125e-06 0
+ 1.752375e-06 0
+ 1.752625e-06 1
+ 1.754875e-06 1
+ 1.755125e-06 0
+ 1.764875e-06 0
+ 1.765125e-06 1
+ 1.772375e-06 1
+ 1.772625e-06 0
+ 1.779875e-06 0
+ 1.780125e-06 1
+ 1.782375e-06 1
+ 1.782625e-06 0
+ 1.787375e-06 0
+ 1.787625e-06 1
+ 1.789875e-06 1
+ 1.790125e-06 0
+ 1.794875e-06 0
+ 1.795125e-06 1
+ 1.799875e-06 1
+ 1.800125e-06 0
+ 1.802375e-06 0
+ 1.802625e-06 1
+ 1.807375e-06 1
+ 1.807625e-06 0
+ 1.809875e-06 0
+ 1.810125e-06 1
+ 1.812375e-06 1
+ 1.812625e-06 0
+ 1.814875e-06 0
+ 1.815125e-06 1
+ 1.819875e-06 1
+ 1.820125e-06 0
+ 1.822375e-06 0
+ 1.822625e-06 1
+ 1.832375e-06 1
+ 1.832625e-06 0
+ 1.834875e-06 0
+ 1.835125e-06 1
+ 1.839875e-06 1
+ 1.840125e-06 0
+ 1.847375e-06 0
+ 1.847625e-06 1
+ 1.852375e-06 1
+ 1.852625e-06 0
+ 1.854875e-06 0
+ 1.855125e-06 1
+ 1.857375e-06 1
+ 1.857625e-06 0
+ 1.862375e-06 0
+ 1.862625e-06 1
+ 1.864875e-06 1
+ 1.865125e-06 0
+ 1.867375e-06 0
+ 1.867625e-06 1
+ 1.874875e-06 1
+ 1.875125e-06 0
+ 1.877375e-06 0
+ 1.877625e-06 1
+ 1.884875e-06 1
+ 1.885125e-06 0
+ 1.889875e-06 0
+ 1.890125e-06 1
+ 1.894875e-06 1
+ 1.895125e-06 0
+ 1.899875e-06 0
+ 1.900125e-06 1
+ 1.902375e-06 1
+ 1.902625e-06 0
+ 1.904875e-06 0
+ 1.905125e-06 1
+ 1.907375e-06 1
+ 1.907625e-06 0
+ 1.909875e-06 0
+ 1.910125e-06 1
+ 1.912375e-06 1
+ 1.912625e-06 0
+ 1.914875e-06 0
+ 1.915125e-06 1
+ 1.932375e-06 1
+ 1.932625e-06 0
+ 1.947375e-06 0
+ 1.947625e-06 1
+ 1.949875e-06 1
+ 1.950125e-06 0
+ 1.962375e-06 0
+ 1.962625e-06 1
+ 1.967375e-06 1
+ 1.967625e-06 0
+ 1.977375e-06 0
+ 1.977625e-06 1
+ 1.979875e-06 1
+ 1.980125e-06 0
+ 1.982375e-06 0
+ 1.982625e-06 1
+ 1.984875e-06 1
+ 1.985125e-06 0
+ 1.992375e-06 0
+ 1.992625e-06 1
+ 2.002375e-06 1
+ 2.002625e-06 0
+ 2.007375e-06 0
+ 2.007625e-06 1
+ 2.009875e-06 1
+ 2.010125e-06 0
+ 2.017375e-06 0
+ 2.017625e-06 1
+ 2.019875e-06 1
+ 2.020125e-06 0
+ 2.022375e-06 0
+ 2.022625e-06 1
+ 2.027375e-06 1
+ 2.027625e-06 0
+ 2.032375e-06 0
+ 2.032625e-06 1
+ 2.039875e-06 1
+ 2.040125e-06 0
+ 2.042375e-06 0
+ 2.042625e-06 1
+ 2.044875e-06 1
+ 2.045125e-06 0
+ 2.047375e-06 0
+ 2.047625e-06 1
+ 2.049875e-06 1
+ 2.050125e-06 0
+ 2.054875e-06 0
+ 2.055125e-06 1
+ 2.067375e-06 1
+ 2.067625e-06 0
+ 2.069875e-06 0
+ 2.070125e-06 1
+ 2.072375e-06 1
+ 2.072625e-06 0
+ 2.082375e-06 0
+ 2.082625e-06 1
+ 2.089875e-06 1
+ 2.090125e-06 0
+ 2.097375e-06 0
+ 2.097625e-06 1
+ 2.099875e-06 1
+ 2.100125e-06 0
+ 2.104875e-06 0
+ 2.105125e-06 1
+ 2.107375e-06 1
+ 2.107625e-06 0
+ 2.112375e-06 0
+ 2.112625e-06 1
+ 2.117375e-06 1
+ 2.117625e-06 0
+ 2.119875e-06 0
+ 2.120125e-06 1
+ 2.124875e-06 1
+ 2.125125e-06 0
+ 2.127375e-06 0
+ 2.127625e-06 1
+ 2.129875e-06 1
+ 2.130125e-06 0
+ 2.132375e-06 0
+ 2.132625e-06 1
+ 2.137375e-06 1
+ 2.137625e-06 0
+ 2.139875e-06 0
+ 2.140125e-06 1
+ 2.149875e-06 1
+ 2.150125e-06 0
+ 2.152375e-06 0
+ 2.152625e-06 1
+ 2.157375e-06 1
+ 2.157625e-06 0
+ 2.164875e-06 0
+ 2.165125e-06 1
+ 2.169875e-06 1
+ 2.170125e-06 0
+ 2.172375e-06 0
+ 2.172625e-06 1
+ 2.174875e-06 1
+ 2.175125e-06 0
+ 2.179875e-06 0
+ 2.180125e-06 1
+ 2.182375e-06 1
+ 2.182625e-06 0
+ 2.184875e-06 0
+ 2.185125e-06 1
+ 2.192375e-06 1
+ 2.192625e-06 0
+ 2.194875e-06 0
+ 2.195125e-06 1
+ 2.202375e-06 1
+ 2.202625e-06 0
+ 2.207375e-06 0
+ 2.207625e-06 1
+ 2.212375e-06 1
+ 2.212625e-06 0
+ 2.217375e-06 0
+ 2.217625e-06 1
+ 2.219875e-06 1
+ 2.220125e-06 0
+ 2.222375e-06 0
+ 2.222625e-06 1
+ 2.224875e-06 1
+ 2.225125e-06 0
+ 2.227375e-06 0
+ 2.227625e-06 1
+ 2.229875e-06 1
+ 2.230125e-06 0
+ 2.232375e-06 0
+ 2.232625e-06 1
+ 2.249875e-06 1
+ 2.250125e-06 0
+ 2.264875e-06 0
+ 2.265125e-06 1
+ 2.267375e-06 1
+ 2.267625e-06 0
+ 2.279875e-06 0
+ 2.280125e-06 1
+ 2.284875e-06 1
+ 2.285125e-06 0
+ 2.294875e-06 0
+ 2.295125e-06 1
+ 2.297375e-06 1
+ 2.297625e-06 0
+ 2.299875e-06 0
+ 2.300125e-06 1
+ 2.302375e-06 1
+ 2.302625e-06 0
+ 2.309875e-06 0
+ 2.310125e-06 1
+ 2.319875e-06 1
+ 2.320125e-06 0
+ 2.324875e-06 0
+ 2.325125e-06 1
+ 2.327375e-06 1
+ 2.327625e-06 0
+ 2.334875e-06 0
+ 2.335125e-06 1
+ 2.337375e-06 1
+ 2.337625e-06 0
+ 2.339875e-06 0
+ 2.340125e-06 1
+ 2.344875e-06 1
+ 2.345125e-06 0
+ 2.349875e-06 0
+ 2.350125e-06 1
+ 2.357375e-06 1
+ 2.357625e-06 0
+ 2.359875e-06 0
+ 2.360125e-06 1
+ 2.362375e-06 1
+ 2.362625e-06 0
+ 2.364875e-06 0
+ 2.365125e-06 1
+ 2.367375e-06 1
+ 2.367625e-06 0
+ 2.372375e-06 0
+ 2.372625e-06 1
+ 2.384875e-06 1
+ 2.385125e-06 0
+ 2.387375e-06 0
+ 2.387625e-06 1
+ 2.389875e-06 1
+ 2.390125e-06 0
+ 2.399875e-06 0
+ 2.400125e-06 1
+ 2.407375e-06 1
+ 2.407625e-06 0
+ 2.414875e-06 0
+ 2.415125e-06 1
+ 2.417375e-06 1
+ 2.417625e-06 0
+ 2.422375e-06 0
+ 2.422625e-06 1
+ 2.424875e-06 1
+ 2.425125e-06 0
+ 2.429875e-06 0
+ 2.430125e-06 1
+ 2.434875e-06 1
+ 2.435125e-06 0
+ 2.437375e-06 0
+ 2.437625e-06 1
+ 2.442375e-06 1
+ 2.442625e-06 0
+ 2.444875e-06 0
+ 2.445125e-06 1
+ 2.447375e-06 1
+ 2.447625e-06 0
+ 2.449875e-06 0
+ 2.450125e-06 1
+ 2.454875e-06 1
+ 2.455125e-06 0
+ 2.457375e-06 0
+ 2.457625e-06 1
+ 2.467375e-06 1
+ 2.467625e-06 0
+ 2.469875e-06 0
+ 2.470125e-06 1
+ 2.474875e-06 1
+ 2.475125e-06 0
+ 2.482375e-06 0
+ 2.482625e-06 1
+ 2.487375e-06 1
+ 2.487625e-06 0
+ 2.489875e-06 0
+ 2.490125e-06 1
+ 2.492375e-06 1
+ 2.492625e-06 0
+ 2.497375e-06 0
+ 2.497625e-06 1
+ 2.499875e-06 1
+ 2.500125e-06 0
+ 2.502375e-06 0
+ 2.502625e-06 1
+ 2.509875e-06 1
+ 2.510125e-06 0
+ 2.512375e-06 0
+ 2.512625e-06 1
+ 2.519875e-06 1
+ 2.520125e-06 0
+ 2.524875e-06 0
+ 2.525125e-06 1
+ 2.529875e-06 1
+ 2.530125e-06 0
+ 2.534875e-06 0
+ 2.535125e-06 1
+ 2.537375e-06 1
+ 2.537625e-06 0
+ 2.539875e-06 0
+ 2.540125e-06 1
+ 2.542375e-06 1
+ 2.542625e-06 0
+ 2.544875e-06 0
+ 2.545125e-06 1
+ 2.547375e-06 1
+ 2.547625e-06 0
+ 2.549875e-06 0
+ 2.550125e-06 1
+ 2.567375e-06 1
+ 2.567625e-06 0
+ 2.582375e-06 0
+ 2.582625e-06 1
+ 2.584875e-06 1
+ 2.585125e-06 0
+ 2.597375e-06 0
+ 2.597625e-06 1
+ 2.602375e-06 1
+ 2.602625e-06 0
+ 2.612375e-06 0
+ 2.612625e-06 1
+ 2.614875e-06 1
+ 2.615125e-06 0
+ 2.617375e-06 0
+ 2.617625e-06 1
+ 2.619875e-06 1
+ 2.620125e-06 0
+ 2.627375e-06 0
+ 2.627625e-06 1
+ 2.637375e-06 1
+ 2.637625e-06 0
+ 2.642375e-06 0
+ 2.642625e-06 1
+ 2.644875e-06 1
+ 2.645125e-06 0
+ 2.652375e-06 0
+ 2.652625e-06 1
+ 2.654875e-06 1
+ 2.655125e-06 0
+ 2.657375e-06 0
+ 2.657625e-06 1
+ 2.662375e-06 1
+ 2.662625e-06 0
+ 2.667375e-06 0
+ 2.667625e-06 1
+ 2.674875e-06 1
+ 2.675125e-06 0
+ 2.677375e-06 0
+ 2.677625e-06 1
+ 2.679875e-06 1
+ 2.680125e-06 0
+ 2.682375e-06 0
+ 2.682625e-06 1
+ 2.684875e-06 1
+ 2.685125e-06 0
+ 2.689875e-06 0
+ 2.690125e-06 1
+ 2.702375e-06 1
+ 2.702625e-06 0
+ 2.704875e-06 0
+ 2.705125e-06 1
+ 2.707375e-06 1
+ 2.707625e-06 0
+ 2.717375e-06 0
+ 2.717625e-06 1
+ 2.724875e-06 1
+ 2.725125e-06 0
+ 2.732375e-06 0
+ 2.732625e-06 1
+ 2.734875e-06 1
+ 2.735125e-06 0
+ 2.739875e-06 0
+ 2.740125e-06 1
+ 2.742375e-06 1
+ 2.742625e-06 0
+ 2.747375e-06 0
+ 2.747625e-06 1
+ 2.752375e-06 1
+ 2.752625e-06 0
+ 2.754875e-06 0
+ 2.755125e-06 1
+ 2.759875e-06 1
+ 2.760125e-06 0
+ 2.762375e-06 0
+ 2.762625e-06 1
+ 2.764875e-06 1
+ 2.765125e-06 0
+ 2.767375e-06 0
+ 2.767625e-06 1
+ 2.772375e-06 1
+ 2.772625e-06 0
+ 2.774875e-06 0
+ 2.775125e-06 1
+ 2.784875e-06 1
+ 2.785125e-06 0
+ 2.787375e-06 0
+ 2.787625e-06 1
+ 2.792375e-06 1
+ 2.792625e-06 0
+ 2.799875e-06 0
+ 2.800125e-06 1
+ 2.804875e-06 1
+ 2.805125e-06 0
+ 2.807375e-06 0
+ 2.807625e-06 1
+ 2.809875e-06 1
+ 2.810125e-06 0
+ 2.814875e-06 0
+ 2.815125e-06 1
+ 2.817375e-06 1
+ 2.817625e-06 0
+ 2.819875e-06 0
+ 2.820125e-06 1
+ 2.827375e-06 1
+ 2.827625e-06 0
+ 2.829875e-06 0
+ 2.830125e-06 1
+ 2.837375e-06 1
+ 2.837625e-06 0
+ 2.842375e-06 0
+ 2.842625e-06 1
+ 2.847375e-06 1
+ 2.847625e-06 0
+ 2.852375e-06 0
+ 2.852625e-06 1
+ 2.854875e-06 1
+ 2.855125e-06 0
+ 2.857375e-06 0
+ 2.857625e-06 1
+ 2.859875e-06 1
+ 2.860125e-06 0
+ 2.862375e-06 0
+ 2.862625e-06 1
+ 2.864875e-06 1
+ 2.865125e-06 0
+ 2.867375e-06 0
+ 2.867625e-06 1
+ 2.884875e-06 1
+ 2.885125e-06 0
+ 2.899875e-06 0
+ 2.900125e-06 1
+ 2.902375e-06 1
+ 2.902625e-06 0
+ 2.914875e-06 0
+ 2.915125e-06 1
+ 2.919875e-06 1
+ 2.920125e-06 0
+ 2.929875e-06 0
+ 2.930125e-06 1
+ 2.932375e-06 1
+ 2.932625e-06 0
+ 2.934875e-06 0
+ 2.935125e-06 1
+ 2.937375e-06 1
+ 2.937625e-06 0
+ 2.944875e-06 0
+ 2.945125e-06 1
+ 2.954875e-06 1
+ 2.955125e-06 0
+ 2.959875e-06 0
+ 2.960125e-06 1
+ 2.962375e-06 1
+ 2.962625e-06 0
+ 2.969875e-06 0
+ 2.970125e-06 1
+ 2.972375e-06 1
+ 2.972625e-06 0
+ 2.974875e-06 0
+ 2.975125e-06 1
+ 2.979875e-06 1
+ 2.980125e-06 0
+ 2.984875e-06 0
+ 2.985125e-06 1
+ 2.992375e-06 1
+ 2.992625e-06 0
+ 2.994875e-06 0
+ 2.995125e-06 1
+ 2.997375e-06 1
+ 2.997625e-06 0
+ 2.999875e-06 0
+ 3.000125e-06 1
+ 3.002375e-06 1
+ 3.002625e-06 0
+ 3.007375e-06 0
+ 3.007625e-06 1
+ 3.019875e-06 1
+ 3.020125e-06 0
+ 3.022375e-06 0
+ 3.022625e-06 1
+ 3.024875e-06 1
+ 3.025125e-06 0
+ 3.034875e-06 0
+ 3.035125e-06 1
+ 3.042375e-06 1
+ 3.042625e-06 0
+ 3.049875e-06 0
+ 3.050125e-06 1
+ 3.052375e-06 1
+ 3.052625e-06 0
+ 3.057375e-06 0
+ 3.057625e-06 1
+ 3.059875e-06 1
+ 3.060125e-06 0
+ 3.064875e-06 0
+ 3.065125e-06 1
+ 3.069875e-06 1
+ 3.070125e-06 0
+ 3.072375e-06 0
+ 3.072625e-06 1
+ 3.077375e-06 1
+ 3.077625e-06 0
+ 3.079875e-06 0
+ 3.080125e-06 1
+ 3.082375e-06 1
+ 3.082625e-06 0
+ 3.084875e-06 0
+ 3.085125e-06 1
+ 3.089875e-06 1
+ 3.090125e-06 0
+ 3.092375e-06 0
+ 3.092625e-06 1
+ 3.102375e-06 1
+ 3.102625e-06 0
+ 3.104875e-06 0
+ 3.105125e-06 1
+ 3.109875e-06 1
+ 3.110125e-06 0
+ 3.117375e-06 0
+ 3.117625e-06 1
+ 3.122375e-06 1
+ 3.122625e-06 0
+ 3.124875e-06 0
+ 3.125125e-06 1
+ 3.127375e-06 1
+ 3.127625e-06 0
+ 3.132375e-06 0
+ 3.132625e-06 1
+ 3.134875e-06 1
+ 3.135125e-06 0
+ 3.137375e-06 0
+ 3.137625e-06 1
+ 3.144875e-06 1
+ 3.145125e-06 0
+ 3.147375e-06 0
+ 3.147625e-06 1
+ 3.154875e-06 1
+ 3.155125e-06 0
+ 3.159875e-06 0
+ 3.160125e-06 1
+ 3.164875e-06 1
+ 3.165125e-06 0
+ 3.169875e-06 0
+ 3.170125e-06 1
+ 3.172375e-06 1
+ 3.172625e-06 0
+ 3.174875e-06 0
+ 3.175125e-06 1
+ 3.177375e-06 1
+ 3.177625e-06 0
+ 3.179875e-06 0
+ 3.180125e-06 1
+ 3.182375e-06 1
+ 3.182625e-06 0
+ 3.184875e-06 0
+ 3.185125e-06 1
+ 3.202375e-06 1
+ 3.202625e-06 0
+ 3.217375e-06 0
+ 3.217625e-06 1
+ 3.219875e-06 1
+ 3.220125e-06 0
+ 3.232375e-06 0
+ 3.232625e-06 1
+ 3.237375e-06 1
+ 3.237625e-06 0
+ 3.247375e-06 0
+ 3.247625e-06 1
+ 3.249875e-06 1
+ 3.250125e-06 0
+ 3.252375e-06 0
+ 3.252625e-06 1
+ 3.254875e-06 1
+ 3.255125e-06 0
+ 3.262375e-06 0
+ 3.262625e-06 1
+ 3.272375e-06 1
+ 3.272625e-06 0
+ 3.277375e-06 0
+ 3.277625e-06 1
+ 3.279875e-06 1
+ 3.280125e-06 0
+ 3.287375e-06 0
+ 3.287625e-06 1
+ 3.289875e-06 1
+ 3.290125e-06 0
+ 3.292375e-06 0
+ 3.292625e-06 1
+ 3.297375e-06 1
+ 3.297625e-06 0
+ 3.302375e-06 0
+ 3.302625e-06 1
+ 3.309875e-06 1
+ 3.310125e-06 0
+ 3.312375e-06 0
+ 3.312625e-06 1
+ 3.314875e-06 1
+ 3.315125e-06 0
+ 3.317375e-06 0
+ 3.317625e-06 1
+ 3.319875e-06 1
+ 3.320125e-06 0
+ 3.324875e-06 0
+ 3.325125e-06 1
+ 3.337375e-06 1
+ 3.337625e-06 0
+ 3.339875e-06 0
+ 3.340125e-06 1
+ 3.342375e-06 1
+ 3.342625e-06 0
+ 3.352375e-06 0
+ 3.352625e-06 1
+ 3.359875e-06 1
+ 3.360125e-06 0
+ 3.367375e-06 0
+ 3.367625e-06 1
+ 3.369875e-06 1
+ 3.370125e-06 0
+ 3.374875e-06 0
+ 3.375125e-06 1
+ 3.377375e-06 1
+ 3.377625e-06 0
+ 3.382375e-06 0
+ 3.382625e-06 1
+ 3.387375e-06 1
+ 3.387625e-06 0
+ 3.389875e-06 0
+ 3.390125e-06 1
+ 3.394875e-06 1
+ 3.395125e-06 0
+ 3.397375e-06 0
+ 3.397625e-06 1
+ 3.399875e-06 1
+ 3.400125e-06 0
+ 3.402375e-06 0
+ 3.402625e-06 1
+ 3.407375e-06 1
+ 3.407625e-06 0
+ 3.409875e-06 0
+ 3.410125e-06 1
+ 3.419875e-06 1
+ 3.420125e-06 0
+ 3.422375e-06 0
+ 3.422625e-06 1
+ 3.427375e-06 1
+ 3.427625e-06 0
+ 3.434875e-06 0
+ 3.435125e-06 1
+ 3.439875e-06 1
+ 3.440125e-06 0
+ 3.442375e-06 0
+ 3.442625e-06 1
+ 3.444875e-06 1
+ 3.445125e-06 0
+ 3.449875e-06 0
+ 3.450125e-06 1
+ 3.452375e-06 1
+ 3.452625e-06 0
+ 3.454875e-06 0
+ 3.455125e-06 1
+ 3.462375e-06 1
+ 3.462625e-06 0
+ 3.464875e-06 0
+ 3.465125e-06 1
+ 3.472375e-06 1
+ 3.472625e-06 0
+ 3.477375e-06 0
+ 3.477625e-06 1
+ 3.482375e-06 1
+ 3.482625e-06 0
+ 3.487375e-06 0
+ 3.487625e-06 1
+ 3.489875e-06 1
+ 3.490125e-06 0
+ 3.492375e-06 0
+ 3.492625e-06 1
+ 3.494875e-06 1
+ 3.495125e-06 0
+ 3.497375e-06 0
+ 3.497625e-06 1
+ 3.499875e-06 1
+ 3.500125e-06 0
+ 3.502375e-06 0
+ 3.502625e-06 1
+ 3.519875e-06 1
+ 3.520125e-06 0
+ 3.534875e-06 0
+ 3.535125e-06 1
+ 3.537375e-06 1
+ 3.537625e-06 0
+ 3.549875e-06 0
+ 3.550125e-06 1
+ 3.554875e-06 1
+ 3.555125e-06 0
+ 3.564875e-06 0
+ 3.565125e-06 1
+ 3.567375e-06 1
+ 3.567625e-06 0
+ 3.569875e-06 0
+ 3.570125e-06 1
+ 3.572375e-06 1
+ 3.572625e-06 0
+ 3.579875e-06 0
+ 3.580125e-06 1
+ 3.589875e-06 1
+ 3.590125e-06 0
+ 3.594875e-06 0
+ 3.595125e-06 1
+ 3.597375e-06 1
+ 3.597625e-06 0
+ 3.604875e-06 0
+ 3.605125e-06 1
+ 3.607375e-06 1
+ 3.607625e-06 0
+ 3.609875e-06 0
+ 3.610125e-06 1
+ 3.614875e-06 1
+ 3.615125e-06 0
+ 3.619875e-06 0
+ 3.620125e-06 1
+ 3.627375e-06 1
+ 3.627625e-06 0
+ 3.629875e-06 0
+ 3.630125e-06 1
+ 3.632375e-06 1
+ 3.632625e-06 0
+ 3.634875e-06 0
+ 3.635125e-06 1
+ 3.637375e-06 1
+ 3.637625e-06 0
+ 3.642375e-06 0
+ 3.642625e-06 1
+ 3.654875e-06 1
+ 3.655125e-06 0
+ 3.657375e-06 0
+ 3.657625e-06 1
+ 3.659875e-06 1
+ 3.660125e-06 0
+ 3.669875e-06 0
+ 3.670125e-06 1
+ 3.677375e-06 1
+ 3.677625e-06 0
+ 3.684875e-06 0
+ 3.685125e-06 1
+ 3.687375e-06 1
+ 3.687625e-06 0
+ 3.692375e-06 0
+ 3.692625e-06 1
+ 3.694875e-06 1
+ 3.695125e-06 0
+ 3.699875e-06 0
+ 3.700125e-06 1
+ 3.704875e-06 1
+ 3.705125e-06 0
+ 3.707375e-06 0
+ 3.707625e-06 1
+ 3.712375e-06 1
+ 3.712625e-06 0
+ 3.714875e-06 0
+ 3.715125e-06 1
+ 3.717375e-06 1
+ 3.717625e-06 0
+ 3.719875e-06 0
+ 3.720125e-06 1
+ 3.724875e-06 1
+ 3.725125e-06 0
+ 3.727375e-06 0
+ 3.727625e-06 1
+ 3.737375e-06 1
+ 3.737625e-06 0
+ 3.739875e-06 0
+ 3.740125e-06 1
+ 3.744875e-06 1
+ 3.745125e-06 0
+ 3.752375e-06 0
+ 3.752625e-06 1
+ 3.757375e-06 1
+ 3.757625e-06 0
+ 3.759875e-06 0
+ 3.760125e-06 1
+ 3.762375e-06 1
+ 3.762625e-06 0
+ 3.767375e-06 0
+ 3.767625e-06 1
+ 3.769875e-06 1
+ 3.770125e-06 0
+ 3.772375e-06 0
+ 3.772625e-06 1
+ 3.779875e-06 1
+ 3.780125e-06 0
+ 3.782375e-06 0
+ 3.782625e-06 1
+ 3.789875e-06 1
+ 3.790125e-06 0
+ 3.794875e-06 0
+ 3.795125e-06 1
+ 3.799875e-06 1
+ 3.800125e-06 0
+ 3.804875e-06 0
+ 3.805125e-06 1
+ 3.807375e-06 1
+ 3.807625e-06 0
+ 3.809875e-06 0
+ 3.810125e-06 1
+ 3.812375e-06 1
+ 3.812625e-06 0
+ 3.814875e-06 0
+ 3.815125e-06 1
+ 3.817375e-06 1
+ 3.817625e-06 0
+ 3.820000e-06 0
+ )
.ends cpr_prbs7_light
