* Burst light, 0 to 1, written by make light-burst (tools/prbs.py --pattern burst): dark until
* 2003 ns, then 128 bits of 1010 from a one and 160 payload bits, PRBS7 from the all-ones state,
* 2500 ps a bit, 250 ps linear edges
.subckt cpr_burst_light light vss
Vlight light vss pwl(
+ 0.000000e+00 0
+ 2.002875e-06 0
+ 2.003125e-06 1
+ 2.005375e-06 1
+ 2.005625e-06 0
+ 2.007875e-06 0
+ 2.008125e-06 1
+ 2.010375e-06 1
+ 2.010625e-06 0
+ 2.012875e-06 0
+ 2.013125e-06 1
+ 2.015375e-06 1
+ 2.015625e-06 0
+ 2.017875e-06 0
+ 2.018125e-06 1
+ 2.020375e-06 1
+ 2.020625e-06 0
+ 2.022875e-06 0
+ 2.023125e-06 1
+ 2.025375e-06 1
+ 2.025625e-06 0
+ 2.027875e-06 0
+ 2.028125e-06 1
+ 2.030375e-06 1
+ 2.030625e-06 0
+ 2.032875e-06 0
+ 2.033125e-06 1
+ 2.035375e-06 1
+ 2.035625e-06 0
+ 2.037875e-06 0
+ 2.038125e-06 1
+ 2.040375e-06 1
+ 2.040625e-06 0
+ 2.042875e-06 0
+ 2.043125e-06 1
+ 2.045375e-06 1
+ 2.045625e-06 0
+ 2.047875e-06 0
+ 2.048125e-06 1
+ 2.050375e-06 1
+ 2.050625e-06 0
+ 2.052875e-06 0
+ 2.053125e-06 1
+ 2.055375e-06 1
+ 2.055625e-06 0
+ 2.057875e-06 0
+ 2.058125e-06 1
+ 2.060375e-06 1
+ 2.060625e-06 0
+ 2.062875e-06 0
+ 2.063125e-06 1
+ 2.065375e-06 1
+ 2.065625e-06 0
+ 2.067875e-06 0
+ 2.068125e-06 1
+ 2.070375e-06 1
+ 2.070625e-06 0
+ 2.072875e-06 0
+ 2.073125e-06 1
+ 2.075375e-06 1
+ 2.075625e-06 0
+ 2.077875e-06 0
+ 2.078125e-06 1
+ 2.080375e-06 1
+ 2.080625e-06 0
+ 2.082875e-06 0
+ 2.083125e-06 1
+ 2.085375e-06 1
+ 2.085625e-06 0
+ 2.087875e-06 0
+ 2.088125e-06 1
+ 2.090375e-06 1
+ 2.090625e-06 0
+ 2.092875e-06 0
+ 2.093125e-06 1
+ 2.095375e-06 1
+ 2.095625e-06 0
+ 2.097875e-06 0
+ 2.098125e-06 1
+ 2.100375e-06 1
+ 2.100625e-06 0
+ 2.102875e-06 0
+ 2.103125e-06 1
+ 2.105375e-06 1
+ 2.105625e-06 0
+ 2.107875e-06 0
+ 2.108125e-06 1
+ 2.110375e-06 1
+ 2.110625e-06 0
+ 2.112875e-06 0
+ 2.113125e-06 1
+ 2.115375e-06 1
+ 2.115625e-06 0
+ 2.117875e-06 0
+ 2.118125e-06 1
+ 2.120375e-06 1
+ 2.120625e-06 0
+ 2.122875e-06 0
+ 2.123125e-06 1
+ 2.125375e-06 1
+ 2.125625e-06 0
+ 2.127875e-06 0
+ 2.128125e-06 1
+ 2.130375e-06 1
+ 2.130625e-06 0
+ 2.132875e-06 0
+ 2.133125e-06 1
+ 2.135375e-06 1
+ 2.135625e-06 0
+ 2.137875e-06 0
+ 2.138125e-06 1
+ 2.140375e-06 1
+ 2.140625e-06 0
+ 2.142875e-06 0
+ 2.143125e-06 1
+ 2.145375e-06 1
+ 2.145625e-06 0
+ 2.147875e-06 0
+ 2.148125e-06 1
+ 2.150375e-06 1
+ 2.150625e-06 0
+ 2.152875e-06 0
+ 2.153125e-06 1
+ 2.155375e-06 1
+ 2.155625e-06 0
+ 2.157875e-06 0
+ 2.158125e-06 1
+ 2.160375e-06 1
+ 2.160625e-06 0
+ 2.162875e-06 0
+ 2.163125e-06 1
+ 2.165375e-06 1
+ 2.165625e-06 0
+ 2.167875e-06 0
+ 2.168125e-06 1
+ 2.170375e-06 1
+ 2.170625e-06 0
+ 2.172875e-06 0
+ 2.173125e-06 1
+ 2.175375e-06 1
+ 2.175625e-06 0
+ 2.177875e-06 0
+ 2.178125e-06 1
+ 2.180375e-06 1
+ 2.180625e-06 0
+ 2.182875e-06 0
+ 2.183125e-06 1
+ 2.185375e-06 1
+ 2.185625e-06 0
+ 2.187875e-06 0
+ 2.188125e-06 1
+ 2.190375e-06 1
+ 2.190625e-06 0
+ 2.192875e-06 0
+ 2.193125e-06 1
+ 2.195375e-06 1
+ 2.195625e-06 0
+ 2.197875e-06 0
+ 2.198125e-06 1
+ 2.200375e-06 1
+ 2.200625e-06 0
+ 2.202875e-06 0
+ 2.203125e-06 1
+ 2.205375e-06 1
+ 2.205625e-06 0
+ 2.207875e-06 0
+ 2.208125e-06 1
+ 2.210375e-06 1
+ 2.210625e-06 0
+ 2.212875e-06 0
+ 2.213125e-06 1
+ 2.215375e-06 1
+ 2.215625e-06 0
+ 2.217875e-06 0
+ 2.218125e-06 1
+ 2.220375e-06 1
+ 2.220625e-06 0
+ 2.222875e-06 0
+ 2.223125e-06 1
+ 2.225375e-06 1
+ 2.225625e-06 0
+ 2.227875e-06 0
+ 2.228125e-06 1
+ 2.230375e-06 1
+ 2.230625e-06 0
+ 2.232875e-06 0
+ 2.233125e-06 1
+ 2.235375e-06 1
+ 2.235625e-06 0
+ 2.237875e-06 0
+ 2.238125e-06 1
+ 2.240375e-06 1
+ 2.240625e-06 0
+ 2.242875e-06 0
+ 2.243125e-06 1
+ 2.245375e-06 1
+ 2.245625e-06 0
+ 2.247875e-06 0
+ 2.248125e-06 1
+ 2.250375e-06 1
+ 2.250625e-06 0
+ 2.252875e-06 0
+ 2.253125e-06 1
+ 2.255375e-06 1
+ 2.255625e-06 0
+ 2.257875e-06 0
+ 2.258125e-06 1
+ 2.260375e-06 1
+ 2.260625e-06 0
+ 2.262875e-06 0
+ 2.263125e-06 1
+ 2.265375e-06 1
+ 2.265625e-06 0
+ 2.267875e-06 0
+ 2.268125e-06 1
+ 2.270375e-06 1
+ 2.270625e-06 0
+ 2.272875e-06 0
+ 2.273125e-06 1
+ 2.275375e-06 1
+ 2.275625e-06 0
+ 2.277875e-06 0
+ 2.278125e-06 1
+ 2.280375e-06 1
+ 2.280625e-06 0
+ 2.282875e-06 0
+ 2.283125e-06 1
+ 2.285375e-06 1
+ 2.285625e-06 0
+ 2.287875e-06 0
+ 2.288125e-06 1
+ 2.290375e-06 1
+ 2.290625e-06 0
+ 2.292875e-06 0
+ 2.293125e-06 1
+ 2.295375e-06 1
+ 2.295625e-06 0
+ 2.297875e-06 0
+ 2.298125e-06 1
+ 2.300375e-06 1
+ 2.300625e-06 0
+ 2.302875e-06 0
+ 2.303125e-06 1
+ 2.305375e-06 1
+ 2.305625e-06 0
+ 2.307875e-06 0
+ 2.308125e-06 1
+ 2.310375e-06 1
+ 2.310625e-06 0
+ 2.312875e-06 0
+ 2.313125e-06 1
+ 2.315375e-06 1
+ 2.315625e-06 0
+ 2.317875e-06 0
+ 2.318125e-06 1
+ 2.320375e-06 1
+ 2.320625e-06 0
+ 2.322875e-06 0
+ 2.323125e-06 1
+ 2.340375e-06 1
+ 2.340625e-06 0
+ 2.355375e-06 0
+ 2.355625e-06 1
+ 2.357875e-06 1
+ 2.358125e-06 0
+ 2.370375e-06 0
+ 2.370625e-06 1
+ 2.375375e-06 1
+ 2.375625e-06 0
+ 2.385375e-06 0
+ 2.385625e-06 1
+ 2.387875e-06 1
+ 2.388125e-06 0
+ 2.390375e-06 0
+ 2.390625e-06 1
+ 2.392875e-06 1
+ 2.393125e-06 0
+ 2.400375e-06 0
+ 2.400625e-06 1
+ 2.410375e-06 1
+ 2.410625e-06 0
+ 2.415375e-06 0
+ 2.415625e-06 1
+ 2.417875e-06 1
+ 2.418125e-06 0
+ 2.425375e-06 0
+ 2.425625e-06 1
+ 2.427875e-06 1
+ 2.428125e-06 0
+ 2.430375e-06 0
+ 2.430625e-06 1
+ 2.435375e-06 1
+ 2.435625e-06 0
+ 2.440375e-06 0
+ 2.440625e-06 1
+ 2.447875e-06 1
+ 2.448125e-06 0
+ 2.450375e-06 0
+ 2.450625e-06 1
+ 2.452875e-06 1
+ 2.453125e-06 0
+ 2.455375e-06 0
+ 2.455625e-06 1
+ 2.457875e-06 1
+ 2.458125e-06 0
+ 2.462875e-06 0
+ 2.463125e-06 1
+ 2.475375e-06 1
+ 2.475625e-06 0
+ 2.477875e-06 0
+ 2.478125e-06 1
+ 2.480375e-06 1
+ 2.480625e-06 0
+ 2.490375e-06 0
+ 2.490625e-06 1
+ 2.497875e-06 1
+ 2.498125e-06 0
+ 2.505375e-06 0
+ 2.505625e-06 1
+ 2.507875e-06 1
+ 2.508125e-06 0
+ 2.512875e-06 0
+ 2.513125e-06 1
+ 2.515375e-06 1
+ 2.515625e-06 0
+ 2.520375e-06 0
+ 2.520625e-06 1
+ 2.525375e-06 1
+ 2.525625e-06 0
+ 2.527875e-06 0
+ 2.528125e-06 1
+ 2.532875e-06 1
+ 2.533125e-06 0
+ 2.535375e-06 0
+ 2.535625e-06 1
+ 2.537875e-06 1
+ 2.538125e-06 0
+ 2.540375e-06 0
+ 2.540625e-06 1
+ 2.545375e-06 1
+ 2.545625e-06 0
+ 2.547875e-06 0
+ 2.548125e-06 1
+ 2.557875e-06 1
+ 2.558125e-06 0
+ 2.560375e-06 0
+ 2.560625e-06 1
+ 2.565375e-06 1
+ 2.565625e-06 0
+ 2.572875e-06 0
+ 2.573125e-06 1
+ 2.577875e-06 1
+ 2.578125e-06 0
+ 2.580375e-06 0
+ 2.580625e-06 1
+ 2.582875e-06 1
+ 2.583125e-06 0
+ 2.587875e-06 0
+ 2.588125e-06 1
+ 2.590375e-06 1
+ 2.590625e-06 0
+ 2.592875e-06 0
+ 2.593125e-06 1
+ 2.600375e-06 1
+ 2.600625e-06 0
+ 2.602875e-06 0
+ 2.603125e-06 1
+ 2.610375e-06 1
+ 2.610625e-06 0
+ 2.615375e-06 0
+ 2.615625e-06 1
+ 2.620375e-06 1
+ 2.620625e-06 0
+ 2.625375e-06 0
+ 2.625625e-06 1
+ 2.627875e-06 1
+ 2.628125e-06 0
+ 2.630375e-06 0
+ 2.630625e-06 1
+ 2.632875e-06 1
+ 2.633125e-06 0
+ 2.635375e-06 0
+ 2.635625e-06 1
+ 2.637875e-06 1
+ 2.638125e-06 0
+ 2.640375e-06 0
+ 2.640625e-06 1
+ 2.657875e-06 1
+ 2.658125e-06 0
+ 2.672875e-06 0
+ 2.673125e-06 1
+ 2.675375e-06 1
+ 2.675625e-06 0
+ 2.687875e-06 0
+ 2.688125e-06 1
+ 2.692875e-06 1
+ 2.693125e-06 0
+ 2.702875e-06 0
+ 2.703125e-06 1
+ 2.705375e-06 1
+ 2.705625e-06 0
+ 2.707875e-06 0
+ 2.708125e-06 1
+ 2.710375e-06 1
+ 2.710625e-06 0
+ 2.717875e-06 0
+ 2.718125e-06 1
+ 2.723000e-06 1
+ )
.ends cpr_burst_light
