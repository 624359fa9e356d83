* la_chain: input stage and four nic stages, inverse-scaled by 0.8

.subckt la_chain vdd vss inp inn outp outn fbp fbn vbn vbt vbir rate_q rate_b
xin vdd vss inp inn fbp fbn vbt rate_b la_stage_in

xs1 vdd vss fbp fbn outp1 outn1 vbt rate_b la_stage_nic k=0.8
xn1 vdd vss outp1 outn1 vbn rate_q la_nic k=0.8

xs2 vdd vss outp1 outn1 outp2 outn2 vbt rate_b la_stage_nic k=0.64
xn2 vdd vss outp2 outn2 vbn rate_q la_nic k=0.64

xs3 vdd vss outp2 outn2 outp3 outn3 vbt rate_b la_stage_nic k=0.512
xn3 vdd vss outp3 outn3 vbn rate_q la_nic k=0.512

* swing stage: constant I*R tail and 0.69 um loads that track the bias replica.
* Its nic runs at half current so that the low output stays high enough for
* the buffer's sinks at ss_hot.
xs4 vdd vss outp3 outn3 outp outn vbir rate_b la_stage_nic k=0.4096 rw=0.69 r1=414
xn4 vdd vss outp outn vbn rate_q la_nic k=0.4096 c=0.5 t=0.5
.ends
