* tavsqrtfilter model card at tt, written by model/fit.py from block runs; not hand-edited
.model tavsqrtfilter_model tavsqrtfilter
+ beta=0.000180537 vth=0.417548 nslope=1.39292 beta0=0.00022014
+ vth0=0.523668 betain=0.000213358 vthin=0.994153 cin=3.59131e-13
+ kslope=1.04601 k_exp=-0.0257287 ioff_ratio=0.542741 iped_ratio=0.109906
+ ixs_ratio=0.092968 qmax=4.87866e-05 f0_ff=5.43049e+06 q_ff=0.64154
+ f0_fb=4.08426e+06 q_fb=0.709487 lag_exp=0.294573 iref0=3.99983e-06
+ irefm=6.61048e-06 cpar=3.42761e-13 router=1490.36 cmid=2.5496e-13
+ rlead=8125.59 cint=5.95545e-12 rbank=2317.07 cbank=1.96472e-11
+ idd_ratio=45.8597
+ rswitch=1 ghold=4e-05 gdischarge=1e-06 vout_knee=0.1
+ gleak=1e-12 vlogic=0.05
