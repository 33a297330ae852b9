* Output common-mode sense
.subckt core_cmsense outp outn cms vss
* 200 kOhm each side keeps the sense off the differential load
xrs1 outp cms vss rppd w=0.5u l=385u b=0
xrs2 outn cms vss rppd w=0.5u l=385u b=0
* bypass keeps the sense node from adding a pole to the common-mode loop
* 150 fF, because centring the output common mode raised the loop's crossover and left opamp2's
* loop 54.7 degrees at fast, -40 C with 100 fF
xcs1 outp cms cap_cmim w=10u l=10u
xcs2 outn cms cap_cmim w=10u l=10u
.ends core_cmsense
