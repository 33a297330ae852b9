* Control voltage ripple filter
.subckt master_filter in out vss

* two RC sections of 1 us
* Two sections take the 0.15 V sawtooth of the integrator under 1 mVpp at less delay than one.
xr1 in mid vss rppd w=0.5u l=480u b=0 ; 250 kOhm
xc1 mid vss cap_cmim w=51.6u l=51.6u ; 4 pF
xr2 mid out vss rppd w=0.5u l=480u b=0 ; 250 kOhm
xc2 out vss cap_cmim w=36.5u l=36.5u ; 2 pF, the slave's gates add about 2 pF
.ends master_filter
