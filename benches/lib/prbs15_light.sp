* PRBS15 light, 0 to 1, written by tools/prbs.py: the first 1400 bits from the all-ones
* state, from 10 ns, 2500 ps a bit, 250 ps linear edges
.subckt cpr_prbs15_light light vss
Vlight light vss pwl(
+ 0.000000e+00 0.5
+ 9.875000e-09 0.5
+ 1.012500e-08 1
+ 4.737500e-08 1
+ 4.762500e-08 0
+ 8.237500e-08 0
+ 8.262500e-08 1
+ 8.487500e-08 1
+ 8.512500e-08 0
+ 1.173750e-07 0
+ 1.176250e-07 1
+ 1.223750e-07 1
+ 1.226250e-07 0
+ 1.523750e-07 0
+ 1.526250e-07 1
+ 1.548750e-07 1
+ 1.551250e-07 0
+ 1.573750e-07 0
+ 1.576250e-07 1
+ 1.598750e-07 1
+ 1.601250e-07 0
+ 1.873750e-07 0
+ 1.876250e-07 1
+ 1.973750e-07 1
+ 1.976250e-07 0
+ 2.223750e-07 0
+ 2.226250e-07 1
+ 2.248750e-07 1
+ 2.251250e-07 0
+ 2.323750e-07 0
+ 2.326250e-07 1
+ 2.348750e-07 1
+ 2.351250e-07 0
+ 2.573750e-07 0
+ 2.576250e-07 1
+ 2.623750e-07 1
+ 2.626250e-07 0
+ 2.673750e-07 0
+ 2.676250e-07 1
+ 2.723750e-07 1
+ 2.726250e-07 0
+ 2.923750e-07 0
+ 2.926250e-07 1
+ 2.948750e-07 1
+ 2.951250e-07 0
+ 2.973750e-07 0
+ 2.976250e-07 1
+ 2.998750e-07 1
+ 3.001250e-07 0
+ 3.023750e-07 0
+ 3.026250e-07 1
+ 3.048750e-07 1
+ 3.051250e-07 0
+ 3.073750e-07 0
+ 3.076250e-07 1
+ 3.098750e-07 1
+ 3.101250e-07 0
+ 3.273750e-07 0
+ 3.276250e-07 1
+ 3.473750e-07 1
+ 3.476250e-07 0
+ 3.623750e-07 0
+ 3.626250e-07 1
+ 3.648750e-07 1
+ 3.651250e-07 0
+ 3.823750e-07 0
+ 3.826250e-07 1
+ 3.848750e-07 1
+ 3.851250e-07 0
+ 3.973750e-07 0
+ 3.976250e-07 1
+ 4.023750e-07 1
+ 4.026250e-07 0
+ 4.173750e-07 0
+ 4.176250e-07 1
+ 4.223750e-07 1
+ 4.226250e-07 0
+ 4.323750e-07 0
+ 4.326250e-07 1
+ 4.348750e-07 1
+ 4.351250e-07 0
+ 4.373750e-07 0
+ 4.376250e-07 1
+ 4.398750e-07 1
+ 4.401250e-07 0
+ 4.523750e-07 0
+ 4.526250e-07 1
+ 4.548750e-07 1
+ 4.551250e-07 0
+ 4.573750e-07 0
+ 4.576250e-07 1
+ 4.598750e-07 1
+ 4.601250e-07 0
+ 4.673750e-07 0
+ 4.676250e-07 1
+ 4.773750e-07 1
+ 4.776250e-07 0
+ 4.873750e-07 0
+ 4.876250e-07 1
+ 4.973750e-07 1
+ 4.976250e-07 0
+ 5.023750e-07 0
+ 5.026250e-07 1
+ 5.048750e-07 1
+ 5.051250e-07 0
+ 5.123750e-07 0
+ 5.126250e-07 1
+ 5.148750e-07 1
+ 5.151250e-07 0
+ 5.223750e-07 0
+ 5.226250e-07 1
+ 5.248750e-07 1
+ 5.251250e-07 0
+ 5.323750e-07 0
+ 5.326250e-07 1
+ 5.348750e-07 1
+ 5.351250e-07 0
+ 5.373750e-07 0
+ 5.376250e-07 1
+ 5.423750e-07 1
+ 5.426250e-07 0
+ 5.473750e-07 0
+ 5.476250e-07 1
+ 5.523750e-07 1
+ 5.526250e-07 0
+ 5.573750e-07 0
+ 5.576250e-07 1
+ 5.623750e-07 1
+ 5.626250e-07 0
+ 5.673750e-07 0
+ 5.676250e-07 1
+ 5.748750e-07 1
+ 5.751250e-07 0
+ 5.773750e-07 0
+ 5.776250e-07 1
+ 5.798750e-07 1
+ 5.801250e-07 0
+ 5.823750e-07 0
+ 5.826250e-07 1
+ 5.848750e-07 1
+ 5.851250e-07 0
+ 5.873750e-07 0
+ 5.876250e-07 1
+ 5.898750e-07 1
+ 5.901250e-07 0
+ 5.923750e-07 0
+ 5.926250e-07 1
+ 5.948750e-07 1
+ 5.951250e-07 0
+ 5.973750e-07 0
+ 5.976250e-07 1
+ 5.998750e-07 1
+ 6.001250e-07 0
+ 6.023750e-07 0
+ 6.026250e-07 1
+ 6.048750e-07 1
+ 6.051250e-07 0
+ 6.098750e-07 0
+ 6.101250e-07 1
+ 6.423750e-07 1
+ 6.426250e-07 0
+ 6.448750e-07 0
+ 6.451250e-07 1
+ 6.473750e-07 1
+ 6.476250e-07 0
+ 6.773750e-07 0
+ 6.776250e-07 1
+ 6.848750e-07 1
+ 6.851250e-07 0
+ 7.123750e-07 0
+ 7.126250e-07 1
+ 7.148750e-07 1
+ 7.151250e-07 0
+ 7.198750e-07 0
+ 7.201250e-07 1
+ 7.223750e-07 1
+ 7.226250e-07 0
+ 7.473750e-07 0
+ 7.476250e-07 1
+ 7.523750e-07 1
+ 7.526250e-07 0
+ 7.548750e-07 0
+ 7.551250e-07 1
+ 7.598750e-07 1
+ 7.601250e-07 0
+ 7.823750e-07 0
+ 7.826250e-07 1
+ 7.848750e-07 1
+ 7.851250e-07 0
+ 7.873750e-07 0
+ 7.876250e-07 1
+ 7.923750e-07 1
+ 7.926250e-07 0
+ 7.948750e-07 0
+ 7.951250e-07 1
+ 7.973750e-07 1
+ 7.976250e-07 0
+ 8.173750e-07 0
+ 8.176250e-07 1
+ 8.248750e-07 1
+ 8.251250e-07 0
+ 8.273750e-07 0
+ 8.276250e-07 1
+ 8.348750e-07 1
+ 8.351250e-07 0
+ 8.523750e-07 0
+ 8.526250e-07 1
+ 8.548750e-07 1
+ 8.551250e-07 0
+ 8.598750e-07 0
+ 8.601250e-07 1
+ 8.648750e-07 1
+ 8.651250e-07 0
+ 8.698750e-07 0
+ 8.701250e-07 1
+ 8.723750e-07 1
+ 8.726250e-07 0
+ 8.873750e-07 0
+ 8.876250e-07 1
+ 8.923750e-07 1
+ 8.926250e-07 0
+ 8.948750e-07 0
+ 8.951250e-07 1
+ 8.973750e-07 1
+ 8.976250e-07 0
+ 8.998750e-07 0
+ 9.001250e-07 1
+ 9.023750e-07 1
+ 9.026250e-07 0
+ 9.048750e-07 0
+ 9.051250e-07 1
+ 9.098750e-07 1
+ 9.101250e-07 0
+ 9.223750e-07 0
+ 9.226250e-07 1
+ 9.248750e-07 1
+ 9.251250e-07 0
+ 9.273750e-07 0
+ 9.276250e-07 1
+ 9.423750e-07 1
+ 9.426250e-07 0
+ 9.448750e-07 0
+ 9.451250e-07 1
+ 9.473750e-07 1
+ 9.476250e-07 0
+ 9.573750e-07 0
+ 9.576250e-07 1
+ 9.648750e-07 1
+ 9.651250e-07 0
+ 9.773750e-07 0
+ 9.776250e-07 1
+ 9.848750e-07 1
+ 9.851250e-07 0
+ 9.923750e-07 0
+ 9.926250e-07 1
+ 9.948750e-07 1
+ 9.951250e-07 0
+ 9.998750e-07 0
+ 1.000125e-06 1
+ 1.002375e-06 1
+ 1.002625e-06 0
+ 1.012375e-06 0
+ 1.012625e-06 1
+ 1.014875e-06 1
+ 1.015125e-06 0
+ 1.019875e-06 0
+ 1.020125e-06 1
+ 1.022375e-06 1
+ 1.022625e-06 0
+ 1.027375e-06 0
+ 1.027625e-06 1
+ 1.032375e-06 1
+ 1.032625e-06 0
+ 1.034875e-06 0
+ 1.035125e-06 1
+ 1.039875e-06 1
+ 1.040125e-06 0
+ 1.047375e-06 0
+ 1.047625e-06 1
+ 1.052375e-06 1
+ 1.052625e-06 0
+ 1.054875e-06 0
+ 1.055125e-06 1
+ 1.059875e-06 1
+ 1.060125e-06 0
+ 1.062375e-06 0
+ 1.062625e-06 1
+ 1.064875e-06 1
+ 1.065125e-06 0
+ 1.067375e-06 0
+ 1.067625e-06 1
+ 1.072375e-06 1
+ 1.072625e-06 0
+ 1.074875e-06 0
+ 1.075125e-06 1
+ 1.077375e-06 1
+ 1.077625e-06 0
+ 1.082375e-06 0
+ 1.082625e-06 1
+ 1.084875e-06 1
+ 1.085125e-06 0
+ 1.087375e-06 0
+ 1.087625e-06 1
+ 1.092375e-06 1
+ 1.092625e-06 0
+ 1.094875e-06 0
+ 1.095125e-06 1
+ 1.104875e-06 1
+ 1.105125e-06 0
+ 1.107375e-06 0
+ 1.107625e-06 1
+ 1.114875e-06 1
+ 1.115125e-06 0
+ 1.117375e-06 0
+ 1.117625e-06 1
+ 1.124875e-06 1
+ 1.125125e-06 0
+ 1.127375e-06 0
+ 1.127625e-06 1
+ 1.132375e-06 1
+ 1.132625e-06 0
+ 1.139875e-06 0
+ 1.140125e-06 1
+ 1.144875e-06 1
+ 1.145125e-06 0
+ 1.149875e-06 0
+ 1.150125e-06 1
+ 1.154875e-06 1
+ 1.155125e-06 0
+ 1.159875e-06 0
+ 1.160125e-06 1
+ 1.164875e-06 1
+ 1.165125e-06 0
+ 1.167375e-06 0
+ 1.167625e-06 1
+ 1.169875e-06 1
+ 1.170125e-06 0
+ 1.174875e-06 0
+ 1.175125e-06 1
+ 1.177375e-06 1
+ 1.177625e-06 0
+ 1.179875e-06 0
+ 1.180125e-06 1
+ 1.182375e-06 1
+ 1.182625e-06 0
+ 1.184875e-06 0
+ 1.185125e-06 1
+ 1.187375e-06 1
+ 1.187625e-06 0
+ 1.189875e-06 0
+ 1.190125e-06 1
+ 1.192375e-06 1
+ 1.192625e-06 0
+ 1.194875e-06 0
+ 1.195125e-06 1
+ 1.197375e-06 1
+ 1.197625e-06 0
+ 1.199875e-06 0
+ 1.200125e-06 1
+ 1.207375e-06 1
+ 1.207625e-06 0
+ 1.209875e-06 0
+ 1.210125e-06 1
+ 1.237375e-06 1
+ 1.237625e-06 0
+ 1.242375e-06 0
+ 1.242625e-06 1
+ 1.247375e-06 1
+ 1.247625e-06 0
+ 1.272375e-06 0
+ 1.272625e-06 1
+ 1.274875e-06 1
+ 1.275125e-06 0
+ 1.277375e-06 0
+ 1.277625e-06 1
+ 1.279875e-06 1
+ 1.280125e-06 0
+ 1.282375e-06 0
+ 1.282625e-06 1
+ 1.284875e-06 1
+ 1.285125e-06 0
+ 1.307375e-06 0
+ 1.307625e-06 1
+ 1.322375e-06 1
+ 1.322625e-06 0
+ 1.342375e-06 0
+ 1.342625e-06 1
+ 1.344875e-06 1
+ 1.345125e-06 0
+ 1.357375e-06 0
+ 1.357625e-06 1
+ 1.359875e-06 1
+ 1.360125e-06 0
+ 1.377375e-06 0
+ 1.377625e-06 1
+ 1.382375e-06 1
+ 1.382625e-06 0
+ 1.392375e-06 0
+ 1.392625e-06 1
+ 1.397375e-06 1
+ 1.397625e-06 0
+ 1.412375e-06 0
+ 1.412625e-06 1
+ 1.414875e-06 1
+ 1.415125e-06 0
+ 1.417375e-06 0
+ 1.417625e-06 1
+ 1.419875e-06 1
+ 1.420125e-06 0
+ 1.427375e-06 0
+ 1.427625e-06 1
+ 1.429875e-06 1
+ 1.430125e-06 0
+ 1.432375e-06 0
+ 1.432625e-06 1
+ 1.434875e-06 1
+ 1.435125e-06 0
+ 1.447375e-06 0
+ 1.447625e-06 1
+ 1.457375e-06 1
+ 1.457625e-06 0
+ 1.462375e-06 0
+ 1.462625e-06 1
+ 1.472375e-06 1
+ 1.472625e-06 0
+ 1.482375e-06 0
+ 1.482625e-06 1
+ 1.484875e-06 1
+ 1.485125e-06 0
+ 1.492375e-06 0
+ 1.492625e-06 1
+ 1.494875e-06 1
+ 1.495125e-06 0
+ 1.497375e-06 0
+ 1.497625e-06 1
+ 1.499875e-06 1
+ 1.500125e-06 0
+ 1.507375e-06 0
+ 1.507625e-06 1
+ 1.509875e-06 1
+ 1.510125e-06 0
+ 1.517375e-06 0
+ 1.517625e-06 1
+ 1.522375e-06 1
+ 1.522625e-06 0
+ 1.527375e-06 0
+ 1.527625e-06 1
+ 1.537375e-06 1
+ 1.537625e-06 0
+ 1.542375e-06 0
+ 1.542625e-06 1
+ 1.547375e-06 1
+ 1.547625e-06 0
+ 1.552375e-06 0
+ 1.552625e-06 1
+ 1.554875e-06 1
+ 1.555125e-06 0
+ 1.557375e-06 0
+ 1.557625e-06 1
+ 1.559875e-06 1
+ 1.560125e-06 0
+ 1.562375e-06 0
+ 1.562625e-06 1
+ 1.564875e-06 1
+ 1.565125e-06 0
+ 1.572375e-06 0
+ 1.572625e-06 1
+ 1.574875e-06 1
+ 1.575125e-06 0
+ 1.577375e-06 0
+ 1.577625e-06 1
+ 1.579875e-06 1
+ 1.580125e-06 0
+ 1.582375e-06 0
+ 1.582625e-06 1
+ 1.584875e-06 1
+ 1.585125e-06 0
+ 1.587375e-06 0
+ 1.587625e-06 1
+ 1.602375e-06 1
+ 1.602625e-06 0
+ 1.607375e-06 0
+ 1.607625e-06 1
+ 1.624875e-06 1
+ 1.625125e-06 0
+ 1.637375e-06 0
+ 1.637625e-06 1
+ 1.639875e-06 1
+ 1.640125e-06 0
+ 1.642375e-06 0
+ 1.642625e-06 1
+ 1.644875e-06 1
+ 1.645125e-06 0
+ 1.659875e-06 0
+ 1.660125e-06 1
+ 1.662375e-06 1
+ 1.662625e-06 0
+ 1.672375e-06 0
+ 1.672625e-06 1
+ 1.682375e-06 1
+ 1.682625e-06 0
+ 1.694875e-06 0
+ 1.695125e-06 1
+ 1.699875e-06 1
+ 1.700125e-06 0
+ 1.707375e-06 0
+ 1.707625e-06 1
+ 1.709875e-06 1
+ 1.710125e-06 0
+ 1.717375e-06 0
+ 1.717625e-06 1
+ 1.719875e-06 1
+ 1.720125e-06 0
+ 1.729875e-06 0
+ 1.730125e-06 1
+ 1.732375e-06 1
+ 1.732625e-06 0
+ 1.734875e-06 0
+ 1.735125e-06 1
+ 1.737375e-06 1
+ 1.737625e-06 0
+ 1.742375e-06 0
+ 1.742625e-06 1
+ 1.747375e-06 1
+ 1.747625e-06 0
+ 1.752375e-06 0
+ 1.752625e-06 1
+ 1.757375e-06 1
+ 1.757625e-06 0
+ 1.764875e-06 0
+ 1.765125e-06 1
+ 1.774875e-06 1
+ 1.775125e-06 0
+ 1.777375e-06 0
+ 1.777625e-06 1
+ 1.779875e-06 1
+ 1.780125e-06 0
+ 1.782375e-06 0
+ 1.782625e-06 1
+ 1.784875e-06 1
+ 1.785125e-06 0
+ 1.787375e-06 0
+ 1.787625e-06 1
+ 1.789875e-06 1
+ 1.790125e-06 0
+ 1.792375e-06 0
+ 1.792625e-06 1
+ 1.794875e-06 1
+ 1.795125e-06 0
+ 1.799875e-06 0
+ 1.800125e-06 1
+ 1.802375e-06 1
+ 1.802625e-06 0
+ 1.809875e-06 0
+ 1.810125e-06 1
+ 1.832375e-06 1
+ 1.832625e-06 0
+ 1.834875e-06 0
+ 1.835125e-06 1
+ 1.839875e-06 1
+ 1.840125e-06 0
+ 1.844875e-06 0
+ 1.845125e-06 1
+ 1.847375e-06 1
+ 1.847625e-06 0
+ 1.867375e-06 0
+ 1.867625e-06 1
+ 1.872375e-06 1
+ 1.872625e-06 0
+ 1.874875e-06 0
+ 1.875125e-06 1
+ 1.877375e-06 1
+ 1.877625e-06 0
+ 1.879875e-06 0
+ 1.880125e-06 1
+ 1.884875e-06 1
+ 1.885125e-06 0
+ 1.902375e-06 0
+ 1.902625e-06 1
+ 1.904875e-06 1
+ 1.905125e-06 0
+ 1.907375e-06 0
+ 1.907625e-06 1
+ 1.917375e-06 1
+ 1.917625e-06 0
+ 1.919875e-06 0
+ 1.920125e-06 1
+ 1.922375e-06 1
+ 1.922625e-06 0
+ 1.937375e-06 0
+ 1.937625e-06 1
+ 1.944875e-06 1
+ 1.945125e-06 0
+ 1.952375e-06 0
+ 1.952625e-06 1
+ 1.959875e-06 1
+ 1.960125e-06 0
+ 1.972375e-06 0
+ 1.972625e-06 1
+ 1.974875e-06 1
+ 1.975125e-06 0
+ 1.979875e-06 0
+ 1.980125e-06 1
+ 1.982375e-06 1
+ 1.982625e-06 0
+ 1.987375e-06 0
+ 1.987625e-06 1
+ 1.989875e-06 1
+ 1.990125e-06 0
+ 1.994875e-06 0
+ 1.995125e-06 1
+ 1.997375e-06 1
+ 1.997625e-06 0
+ 2.007375e-06 0
+ 2.007625e-06 1
+ 2.012375e-06 1
+ 2.012625e-06 0
+ 2.014875e-06 0
+ 2.015125e-06 1
+ 2.019875e-06 1
+ 2.020125e-06 0
+ 2.022375e-06 0
+ 2.022625e-06 1
+ 2.027375e-06 1
+ 2.027625e-06 0
+ 2.029875e-06 0
+ 2.030125e-06 1
+ 2.034875e-06 1
+ 2.035125e-06 0
+ 2.042375e-06 0
+ 2.042625e-06 1
+ 2.044875e-06 1
+ 2.045125e-06 0
+ 2.047375e-06 0
+ 2.047625e-06 1
+ 2.052375e-06 1
+ 2.052625e-06 0
+ 2.054875e-06 0
+ 2.055125e-06 1
+ 2.059875e-06 1
+ 2.060125e-06 0
+ 2.062375e-06 0
+ 2.062625e-06 1
+ 2.067375e-06 1
+ 2.067625e-06 0
+ 2.069875e-06 0
+ 2.070125e-06 1
+ 2.072375e-06 1
+ 2.072625e-06 0
+ 2.077375e-06 0
+ 2.077625e-06 1
+ 2.084875e-06 1
+ 2.085125e-06 0
+ 2.087375e-06 0
+ 2.087625e-06 1
+ 2.092375e-06 1
+ 2.092625e-06 0
+ 2.094875e-06 0
+ 2.095125e-06 1
+ 2.099875e-06 1
+ 2.100125e-06 0
+ 2.102375e-06 0
+ 2.102625e-06 1
+ 2.109875e-06 1
+ 2.110125e-06 0
+ 2.112375e-06 0
+ 2.112625e-06 1
+ 2.114875e-06 1
+ 2.115125e-06 0
+ 2.119875e-06 0
+ 2.120125e-06 1
+ 2.124875e-06 1
+ 2.125125e-06 0
+ 2.127375e-06 0
+ 2.127625e-06 1
+ 2.132375e-06 1
+ 2.132625e-06 0
+ 2.134875e-06 0
+ 2.135125e-06 1
+ 2.139875e-06 1
+ 2.140125e-06 0
+ 2.144875e-06 0
+ 2.145125e-06 1
+ 2.152375e-06 1
+ 2.152625e-06 0
+ 2.154875e-06 0
+ 2.155125e-06 1
+ 2.157375e-06 1
+ 2.157625e-06 0
+ 2.159875e-06 0
+ 2.160125e-06 1
+ 2.164875e-06 1
+ 2.165125e-06 0
+ 2.167375e-06 0
+ 2.167625e-06 1
+ 2.172375e-06 1
+ 2.172625e-06 0
+ 2.174875e-06 0
+ 2.175125e-06 1
+ 2.177375e-06 1
+ 2.177625e-06 0
+ 2.179875e-06 0
+ 2.180125e-06 1
+ 2.182375e-06 1
+ 2.182625e-06 0
+ 2.187375e-06 0
+ 2.187625e-06 1
+ 2.197375e-06 1
+ 2.197625e-06 0
+ 2.199875e-06 0
+ 2.200125e-06 1
+ 2.204875e-06 1
+ 2.205125e-06 0
+ 2.207375e-06 0
+ 2.207625e-06 1
+ 2.219875e-06 1
+ 2.220125e-06 0
+ 2.222375e-06 0
+ 2.222625e-06 1
+ 2.224875e-06 1
+ 2.225125e-06 0
+ 2.232375e-06 0
+ 2.232625e-06 1
+ 2.237375e-06 1
+ 2.237625e-06 0
+ 2.239875e-06 0
+ 2.240125e-06 1
+ 2.244875e-06 1
+ 2.245125e-06 0
+ 2.254875e-06 0
+ 2.255125e-06 1
+ 2.262375e-06 1
+ 2.262625e-06 0
+ 2.267375e-06 0
+ 2.267625e-06 1
+ 2.269875e-06 1
+ 2.270125e-06 0
+ 2.272375e-06 0
+ 2.272625e-06 1
+ 2.277375e-06 1
+ 2.277625e-06 0
+ 2.279875e-06 0
+ 2.280125e-06 1
+ 2.282375e-06 1
+ 2.282625e-06 0
+ 2.289875e-06 0
+ 2.290125e-06 1
+ 2.292375e-06 1
+ 2.292625e-06 0
+ 2.297375e-06 0
+ 2.297625e-06 1
+ 2.299875e-06 1
+ 2.300125e-06 0
+ 2.302375e-06 0
+ 2.302625e-06 1
+ 2.309875e-06 1
+ 2.310125e-06 0
+ 2.312375e-06 0
+ 2.312625e-06 1
+ 2.319875e-06 1
+ 2.320125e-06 0
+ 2.324875e-06 0
+ 2.325125e-06 1
+ 2.329875e-06 1
+ 2.330125e-06 0
+ 2.332375e-06 0
+ 2.332625e-06 1
+ 2.339875e-06 1
+ 2.340125e-06 0
+ 2.344875e-06 0
+ 2.345125e-06 1
+ 2.349875e-06 1
+ 2.350125e-06 0
+ 2.354875e-06 0
+ 2.355125e-06 1
+ 2.357375e-06 1
+ 2.357625e-06 0
+ 2.359875e-06 0
+ 2.360125e-06 1
+ 2.362375e-06 1
+ 2.362625e-06 0
+ 2.364875e-06 0
+ 2.365125e-06 1
+ 2.369875e-06 1
+ 2.370125e-06 0
+ 2.374875e-06 0
+ 2.375125e-06 1
+ 2.377375e-06 1
+ 2.377625e-06 0
+ 2.379875e-06 0
+ 2.380125e-06 1
+ 2.382375e-06 1
+ 2.382625e-06 0
+ 2.384875e-06 0
+ 2.385125e-06 1
+ 2.387375e-06 1
+ 2.387625e-06 0
+ 2.389875e-06 0
+ 2.390125e-06 1
+ 2.402375e-06 1
+ 2.402625e-06 0
+ 2.404875e-06 0
+ 2.405125e-06 1
+ 2.407375e-06 1
+ 2.407625e-06 0
+ 2.409875e-06 0
+ 2.410125e-06 1
+ 2.427375e-06 1
+ 2.427625e-06 0
+ 2.437375e-06 0
+ 2.437625e-06 1
+ 2.447375e-06 1
+ 2.447625e-06 0
+ 2.462375e-06 0
+ 2.462625e-06 1
+ 2.464875e-06 1
+ 2.465125e-06 0
+ 2.472375e-06 0
+ 2.472625e-06 1
+ 2.474875e-06 1
+ 2.475125e-06 0
+ 2.482375e-06 0
+ 2.482625e-06 1
+ 2.484875e-06 1
+ 2.485125e-06 0
+ 2.497375e-06 0
+ 2.497625e-06 1
+ 2.502375e-06 1
+ 2.502625e-06 0
+ 2.507375e-06 0
+ 2.507625e-06 1
+ 2.512375e-06 1
+ 2.512625e-06 0
+ 2.517375e-06 0
+ 2.517625e-06 1
+ 2.522375e-06 1
+ 2.522625e-06 0
+ 2.532375e-06 0
+ 2.532625e-06 1
+ 2.534875e-06 1
+ 2.535125e-06 0
+ 2.537375e-06 0
+ 2.537625e-06 1
+ 2.539875e-06 1
+ 2.540125e-06 0
+ 2.542375e-06 0
+ 2.542625e-06 1
+ 2.544875e-06 1
+ 2.545125e-06 0
+ 2.547375e-06 0
+ 2.547625e-06 1
+ 2.549875e-06 1
+ 2.550125e-06 0
+ 2.552375e-06 0
+ 2.552625e-06 1
+ 2.554875e-06 1
+ 2.555125e-06 0
+ 2.557375e-06 0
+ 2.557625e-06 1
+ 2.559875e-06 1
+ 2.560125e-06 0
+ 2.567375e-06 0
+ 2.567625e-06 1
+ 2.597375e-06 1
+ 2.597625e-06 0
+ 2.602375e-06 0
+ 2.602625e-06 1
+ 2.604875e-06 1
+ 2.605125e-06 0
+ 2.632375e-06 0
+ 2.632625e-06 1
+ 2.634875e-06 1
+ 2.635125e-06 0
+ 2.637375e-06 0
+ 2.637625e-06 1
+ 2.642375e-06 1
+ 2.642625e-06 0
+ 2.667375e-06 0
+ 2.667625e-06 1
+ 2.674875e-06 1
+ 2.675125e-06 0
+ 2.677375e-06 0
+ 2.677625e-06 1
+ 2.679875e-06 1
+ 2.680125e-06 0
+ 2.702375e-06 0
+ 2.702625e-06 1
+ 2.704875e-06 1
+ 2.705125e-06 0
+ 2.709875e-06 0
+ 2.710125e-06 1
+ 2.717375e-06 1
+ 2.717625e-06 0
+ 2.737375e-06 0
+ 2.737625e-06 1
+ 2.742375e-06 1
+ 2.742625e-06 0
+ 2.744875e-06 0
+ 2.745125e-06 1
+ 2.747375e-06 1
+ 2.747625e-06 0
+ 2.752375e-06 0
+ 2.752625e-06 1
+ 2.754875e-06 1
+ 2.755125e-06 0
+ 2.772375e-06 0
+ 2.772625e-06 1
+ 2.774875e-06 1
+ 2.775125e-06 0
+ 2.777375e-06 0
+ 2.777625e-06 1
+ 2.784875e-06 1
+ 2.785125e-06 0
+ 2.787375e-06 0
+ 2.787625e-06 1
+ 2.792375e-06 1
+ 2.792625e-06 0
+ 2.807375e-06 0
+ 2.807625e-06 1
+ 2.814875e-06 1
+ 2.815125e-06 0
+ 2.819875e-06 0
+ 2.820125e-06 1
+ 2.824875e-06 1
+ 2.825125e-06 0
+ 2.827375e-06 0
+ 2.827625e-06 1
+ 2.829875e-06 1
+ 2.830125e-06 0
+ 2.842375e-06 0
+ 2.842625e-06 1
+ 2.844875e-06 1
+ 2.845125e-06 0
+ 2.849875e-06 0
+ 2.850125e-06 1
+ 2.852375e-06 1
+ 2.852625e-06 0
+ 2.854875e-06 0
+ 2.855125e-06 1
+ 2.857375e-06 1
+ 2.857625e-06 0
+ 2.859875e-06 0
+ 2.860125e-06 1
+ 2.867375e-06 1
+ 2.867625e-06 0
+ 2.877375e-06 0
+ 2.877625e-06 1
+ 2.882375e-06 1
+ 2.882625e-06 0
+ 2.884875e-06 0
+ 2.885125e-06 1
+ 2.897375e-06 1
+ 2.897625e-06 0
+ 2.902375e-06 0
+ 2.902625e-06 1
+ 2.904875e-06 1
+ 2.905125e-06 0
+ 2.912375e-06 0
+ 2.912625e-06 1
+ 2.914875e-06 1
+ 2.915125e-06 0
+ 2.917375e-06 0
+ 2.917625e-06 1
+ 2.922375e-06 1
+ 2.922625e-06 0
+ 2.932375e-06 0
+ 2.932625e-06 1
+ 2.934875e-06 1
+ 2.935125e-06 0
+ 2.937375e-06 0
+ 2.937625e-06 1
+ 2.942375e-06 1
+ 2.942625e-06 0
+ 2.947375e-06 0
+ 2.947625e-06 1
+ 2.954875e-06 1
+ 2.955125e-06 0
+ 2.957375e-06 0
+ 2.957625e-06 1
+ 2.959875e-06 1
+ 2.960125e-06 0
+ 2.967375e-06 0
+ 2.967625e-06 1
+ 2.974875e-06 1
+ 2.975125e-06 0
+ 2.977375e-06 0
+ 2.977625e-06 1
+ 2.979875e-06 1
+ 2.980125e-06 0
+ 2.982375e-06 0
+ 2.982625e-06 1
+ 2.984875e-06 1
+ 2.985125e-06 0
+ 2.989875e-06 0
+ 2.990125e-06 1
+ 2.997375e-06 1
+ 2.997625e-06 0
+ 3.002375e-06 0
+ 3.002625e-06 1
+ 3.004875e-06 1
+ 3.005125e-06 0
+ 3.009875e-06 0
+ 3.010125e-06 1
+ 3.022375e-06 1
+ 3.022625e-06 0
+ 3.024875e-06 0
+ 3.025125e-06 1
+ 3.027375e-06 1
+ 3.027625e-06 0
+ 3.032375e-06 0
+ 3.032625e-06 1
+ 3.034875e-06 1
+ 3.035125e-06 0
+ 3.037375e-06 0
+ 3.037625e-06 1
+ 3.042375e-06 1
+ 3.042625e-06 0
+ 3.044875e-06 0
+ 3.045125e-06 1
+ 3.047375e-06 1
+ 3.047625e-06 0
+ 3.057375e-06 0
+ 3.057625e-06 1
+ 3.064875e-06 1
+ 3.065125e-06 0
+ 3.067375e-06 0
+ 3.067625e-06 1
+ 3.074875e-06 1
+ 3.075125e-06 0
+ 3.077375e-06 0
+ 3.077625e-06 1
+ 3.084875e-06 1
+ 3.085125e-06 0
+ 3.092375e-06 0
+ 3.092625e-06 1
+ 3.094875e-06 1
+ 3.095125e-06 0
+ 3.099875e-06 0
+ 3.100125e-06 1
+ 3.104875e-06 1
+ 3.105125e-06 0
+ 3.109875e-06 0
+ 3.110125e-06 1
+ 3.114875e-06 1
+ 3.115125e-06 0
+ 3.119875e-06 0
+ 3.120125e-06 1
+ 3.122375e-06 1
+ 3.122625e-06 0
+ 3.127375e-06 0
+ 3.127625e-06 1
+ 3.132375e-06 1
+ 3.132625e-06 0
+ 3.134875e-06 0
+ 3.135125e-06 1
+ 3.137375e-06 1
+ 3.137625e-06 0
+ 3.139875e-06 0
+ 3.140125e-06 1
+ 3.142375e-06 1
+ 3.142625e-06 0
+ 3.144875e-06 0
+ 3.145125e-06 1
+ 3.147375e-06 1
+ 3.147625e-06 0
+ 3.149875e-06 0
+ 3.150125e-06 1
+ 3.152375e-06 1
+ 3.152625e-06 0
+ 3.154875e-06 0
+ 3.155125e-06 1
+ 3.159875e-06 1
+ 3.160125e-06 0
+ 3.162375e-06 0
+ 3.162625e-06 1
+ 3.164875e-06 1
+ 3.165125e-06 0
+ 3.167375e-06 0
+ 3.167625e-06 1
+ 3.192375e-06 1
+ 3.192625e-06 0
+ 3.194875e-06 0
+ 3.195125e-06 1
+ 3.204875e-06 1
+ 3.205125e-06 0
+ 3.227375e-06 0
+ 3.227625e-06 1
+ 3.232375e-06 1
+ 3.232625e-06 0
+ 3.239875e-06 0
+ 3.240125e-06 1
+ 3.242375e-06 1
+ 3.242625e-06 0
+ 3.262375e-06 0
+ 3.262625e-06 1
+ 3.264875e-06 1
+ 3.265125e-06 0
+ 3.267375e-06 0
+ 3.267625e-06 1
+ 3.269875e-06 1
+ 3.270125e-06 0
+ 3.274875e-06 0
+ 3.275125e-06 1
+ 3.279875e-06 1
+ 3.280125e-06 0
+ 3.297375e-06 0
+ 3.297625e-06 1
+ 3.307375e-06 1
+ 3.307625e-06 0
+ 3.309875e-06 0
+ 3.310125e-06 1
+ 3.312375e-06 1
+ 3.312625e-06 0
+ 3.314875e-06 0
+ 3.315125e-06 1
+ 3.317375e-06 1
+ 3.317625e-06 0
+ 3.332375e-06 0
+ 3.332625e-06 1
+ 3.334875e-06 1
+ 3.335125e-06 0
+ 3.342375e-06 0
+ 3.342625e-06 1
+ 3.354875e-06 1
+ 3.355125e-06 0
+ 3.367375e-06 0
+ 3.367625e-06 1
+ 3.372375e-06 1
+ 3.372625e-06 0
+ 3.377375e-06 0
+ 3.377625e-06 1
+ 3.379875e-06 1
+ 3.380125e-06 0
+ 3.389875e-06 0
+ 3.390125e-06 1
+ 3.392375e-06 1
+ 3.392625e-06 0
+ 3.402375e-06 0
+ 3.402625e-06 1
+ 3.404875e-06 1
+ 3.405125e-06 0
+ 3.407375e-06 0
+ 3.407625e-06 1
+ 3.409875e-06 1
+ 3.410125e-06 0
+ 3.412375e-06 0
+ 3.412625e-06 1
+ 3.417375e-06 1
+ 3.417625e-06 0
+ 3.424875e-06 0
+ 3.425125e-06 1
+ 3.429875e-06 1
+ 3.430125e-06 0
+ 3.437375e-06 0
+ 3.437625e-06 1
+ 3.449875e-06 1
+ 3.450125e-06 0
+ 3.452375e-06 0
+ 3.452625e-06 1
+ 3.454875e-06 1
+ 3.455125e-06 0
+ 3.459875e-06 0
+ 3.460125e-06 1
+ 3.462375e-06 1
+ 3.462625e-06 0
+ 3.464875e-06 0
+ 3.465125e-06 1
+ 3.467375e-06 1
+ 3.467625e-06 0
+ 3.472375e-06 0
+ 3.472625e-06 1
+ 3.474875e-06 1
+ 3.475125e-06 0
+ 3.484875e-06 0
+ 3.485125e-06 1
+ 3.492375e-06 1
+ 3.492625e-06 0
+ 3.494875e-06 0
+ 3.495125e-06 1
+ 3.504875e-06 1
+ 3.505125e-06 0
+ 3.507375e-06 0
+ 3.507625e-06 1
+ 3.510000e-06 1
+ )
.ends cpr_prbs15_light
