* Calibration tone load string
.subckt dac_load dacp dacn tapp tapn vss

* Each half is 20 equal units with the tap 14 units from the centre, a ratio of 0.7000. The
* 16-step staircase alone asks for 0.7071 times 0.9936, or 0.7025. The tap sits 0.36 % lower
* because the tone reaches the output through the DAC path's passband gain (0.994 at tt) and
* the triode branches' compression (0.3 %), which read as f-3dB about 0.9 % high at 0.7027.
* The centre node is left unconnected, so no DC current flows to vcm.

* outer segment, dacp to tapp
* unit of 8u x 3.56u, 124 Ohm: wide for matching, 40 units keep the string near 5 kOhm
xrpo1 dacp rpo1 vss rppd w=8u l=3.56u b=0
xrpo2 rpo1 rpo2 vss rppd w=8u l=3.56u b=0
xrpo3 rpo2 rpo3 vss rppd w=8u l=3.56u b=0
xrpo4 rpo3 rpo4 vss rppd w=8u l=3.56u b=0
xrpo5 rpo4 rpo5 vss rppd w=8u l=3.56u b=0
xrpo6 rpo5 tapp vss rppd w=8u l=3.56u b=0

* inner segment, tapp to centre
* same unit
xrpi1 tapp rpi1 vss rppd w=8u l=3.56u b=0
xrpi2 rpi1 rpi2 vss rppd w=8u l=3.56u b=0
xrpi3 rpi2 rpi3 vss rppd w=8u l=3.56u b=0
xrpi4 rpi3 rpi4 vss rppd w=8u l=3.56u b=0
xrpi5 rpi4 rpi5 vss rppd w=8u l=3.56u b=0
xrpi6 rpi5 rpi6 vss rppd w=8u l=3.56u b=0
xrpi7 rpi6 rpi7 vss rppd w=8u l=3.56u b=0
xrpi8 rpi7 rpi8 vss rppd w=8u l=3.56u b=0
xrpi9 rpi8 rpi9 vss rppd w=8u l=3.56u b=0
xrpi10 rpi9 rpi10 vss rppd w=8u l=3.56u b=0
xrpi11 rpi10 rpi11 vss rppd w=8u l=3.56u b=0
xrpi12 rpi11 rpi12 vss rppd w=8u l=3.56u b=0
xrpi13 rpi12 rpi13 vss rppd w=8u l=3.56u b=0
xrpi14 rpi13 centre vss rppd w=8u l=3.56u b=0

* inner segment, centre to tapn
* same unit
xrni1 centre rni1 vss rppd w=8u l=3.56u b=0
xrni2 rni1 rni2 vss rppd w=8u l=3.56u b=0
xrni3 rni2 rni3 vss rppd w=8u l=3.56u b=0
xrni4 rni3 rni4 vss rppd w=8u l=3.56u b=0
xrni5 rni4 rni5 vss rppd w=8u l=3.56u b=0
xrni6 rni5 rni6 vss rppd w=8u l=3.56u b=0
xrni7 rni6 rni7 vss rppd w=8u l=3.56u b=0
xrni8 rni7 rni8 vss rppd w=8u l=3.56u b=0
xrni9 rni8 rni9 vss rppd w=8u l=3.56u b=0
xrni10 rni9 rni10 vss rppd w=8u l=3.56u b=0
xrni11 rni10 rni11 vss rppd w=8u l=3.56u b=0
xrni12 rni11 rni12 vss rppd w=8u l=3.56u b=0
xrni13 rni12 rni13 vss rppd w=8u l=3.56u b=0
xrni14 rni13 tapn vss rppd w=8u l=3.56u b=0

* outer segment, tapn to dacn
* same unit
xrno1 tapn rno1 vss rppd w=8u l=3.56u b=0
xrno2 rno1 rno2 vss rppd w=8u l=3.56u b=0
xrno3 rno2 rno3 vss rppd w=8u l=3.56u b=0
xrno4 rno3 rno4 vss rppd w=8u l=3.56u b=0
xrno5 rno4 rno5 vss rppd w=8u l=3.56u b=0
xrno6 rno5 dacn vss rppd w=8u l=3.56u b=0

* wire loads
xcp dacp vss cparasitic c=20f
xcn dacn vss cparasitic c=20f
xctp tapp vss cparasitic c=20f
xctn tapn vss cparasitic c=20f
.ends dac_load
