* photodiode bench model, 1.483 pF and 0.0378 A/W
* The junction is ideal and holds no charge, so it only clamps a forward-biased diode.
.subckt cpr_photodiode cathode anode light ipp=1e-5
Cj cathode anode 1.483p
Dj anode cathode cpr_pd_junction
Gph cathode anode light 0 {ipp}
.model cpr_pd_junction d is=1e-15 cjo=0 tt=0
.ends cpr_photodiode
