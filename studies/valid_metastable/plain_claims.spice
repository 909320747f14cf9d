* Claims of the earlier plan, plain inverters on x and y, for this study only.
* The widths, lengths and multipliers are the claim_n and claim_p entries of the
* sizes file, which run.py writes as parameters next to this subcircuit.
.subckt sar_comparator_claims x y claimp claimn vdd vss
xclaimp_n claimp x vss vss sky130_fd_pr__nfet_01v8 w={claim_n_w} l={claim_n_l} nf=1
+ ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0
+ mult={claim_n_m} m={claim_n_m}
xclaimp_p claimp x vdd vdd sky130_fd_pr__pfet_01v8_lvt w={claim_p_w} l={claim_p_l} nf=1
+ ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0
+ mult={claim_p_m} m={claim_p_m}
xclaimn_n claimn y vss vss sky130_fd_pr__nfet_01v8 w={claim_n_w} l={claim_n_l} nf=1
+ ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0
+ mult={claim_n_m} m={claim_n_m}
xclaimn_p claimn y vdd vdd sky130_fd_pr__pfet_01v8_lvt w={claim_p_w} l={claim_p_l} nf=1
+ ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nrd='0.29/w' nrs='0.29/w' sa=0 sb=0 sd=0
+ mult={claim_p_m} m={claim_p_m}
.ends
