* tavsqrtfilter model card at tt, written by model/fit.py from block runs; not hand-edited
.model tavsqrtfilter_model tavsqrtfilter
+ beta=0.000180537 vth=0.417548 nslope=1.39292 beta0=0.00022014
+ vth0=0.523668 betain=0.000213358 vthin=0.994153 cin=3.59131e-13
+ kslope=1.04593 k_exp=-0.0257417 ioff_ratio=0.542741 iped_ratio=0.109906
+ ixs_ratio=0.092968 qmax=5.29843e-05 f0_ff=5.7289e+06 q_ff=0.601541
+ f0_fb=4.21829e+06 q_fb=0.679864 lag_exp=0.29042 iref0=3.99983e-06
+ irefm=6.61048e-06 cpar=3.42819e-13 router=1490.38 cmid=2.54896e-13
+ rlead=8125.59 cint=5.95545e-12 rbank=2317.07 cbank=1.96472e-11
+ idd_ratio=45.8596
+ rswitch=1 ghold=4e-05 gdischarge=1e-06 vout_knee=0.1
+ gleak=1e-12 vlogic=0.05
