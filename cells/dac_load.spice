* Calibration tone load string
.subckt dac_load dacp dacn tapp tapn vss

* Each half is 37 equal units with the tap 26 units from the centre (26/37 = 0.70270 against
* 0.7025). The centre node is left unconnected, so no DC current flows to vcm.

* outer segment, dacp to tapp
* unit of 8u x 1.8u, 67 Ohm: wide for matching, 74 units keep the string near 5 kOhm
xrpo1 dacp rpo1 vss rppd w=8u l=1.8u b=0
xrpo2 rpo1 rpo2 vss rppd w=8u l=1.8u b=0
xrpo3 rpo2 rpo3 vss rppd w=8u l=1.8u b=0
xrpo4 rpo3 rpo4 vss rppd w=8u l=1.8u b=0
xrpo5 rpo4 rpo5 vss rppd w=8u l=1.8u b=0
xrpo6 rpo5 rpo6 vss rppd w=8u l=1.8u b=0
xrpo7 rpo6 rpo7 vss rppd w=8u l=1.8u b=0
xrpo8 rpo7 rpo8 vss rppd w=8u l=1.8u b=0
xrpo9 rpo8 rpo9 vss rppd w=8u l=1.8u b=0
xrpo10 rpo9 rpo10 vss rppd w=8u l=1.8u b=0
xrpo11 rpo10 tapp vss rppd w=8u l=1.8u b=0

* inner segment, tapp to centre
* same unit
xrpi1 tapp rpi1 vss rppd w=8u l=1.8u b=0
xrpi2 rpi1 rpi2 vss rppd w=8u l=1.8u b=0
xrpi3 rpi2 rpi3 vss rppd w=8u l=1.8u b=0
xrpi4 rpi3 rpi4 vss rppd w=8u l=1.8u b=0
xrpi5 rpi4 rpi5 vss rppd w=8u l=1.8u b=0
xrpi6 rpi5 rpi6 vss rppd w=8u l=1.8u b=0
xrpi7 rpi6 rpi7 vss rppd w=8u l=1.8u b=0
xrpi8 rpi7 rpi8 vss rppd w=8u l=1.8u b=0
xrpi9 rpi8 rpi9 vss rppd w=8u l=1.8u b=0
xrpi10 rpi9 rpi10 vss rppd w=8u l=1.8u b=0
xrpi11 rpi10 rpi11 vss rppd w=8u l=1.8u b=0
xrpi12 rpi11 rpi12 vss rppd w=8u l=1.8u b=0
xrpi13 rpi12 rpi13 vss rppd w=8u l=1.8u b=0
xrpi14 rpi13 rpi14 vss rppd w=8u l=1.8u b=0
xrpi15 rpi14 rpi15 vss rppd w=8u l=1.8u b=0
xrpi16 rpi15 rpi16 vss rppd w=8u l=1.8u b=0
xrpi17 rpi16 rpi17 vss rppd w=8u l=1.8u b=0
xrpi18 rpi17 rpi18 vss rppd w=8u l=1.8u b=0
xrpi19 rpi18 rpi19 vss rppd w=8u l=1.8u b=0
xrpi20 rpi19 rpi20 vss rppd w=8u l=1.8u b=0
xrpi21 rpi20 rpi21 vss rppd w=8u l=1.8u b=0
xrpi22 rpi21 rpi22 vss rppd w=8u l=1.8u b=0
xrpi23 rpi22 rpi23 vss rppd w=8u l=1.8u b=0
xrpi24 rpi23 rpi24 vss rppd w=8u l=1.8u b=0
xrpi25 rpi24 rpi25 vss rppd w=8u l=1.8u b=0
xrpi26 rpi25 centre vss rppd w=8u l=1.8u b=0

* inner segment, centre to tapn
* same unit
xrni1 centre rni1 vss rppd w=8u l=1.8u b=0
xrni2 rni1 rni2 vss rppd w=8u l=1.8u b=0
xrni3 rni2 rni3 vss rppd w=8u l=1.8u b=0
xrni4 rni3 rni4 vss rppd w=8u l=1.8u b=0
xrni5 rni4 rni5 vss rppd w=8u l=1.8u b=0
xrni6 rni5 rni6 vss rppd w=8u l=1.8u b=0
xrni7 rni6 rni7 vss rppd w=8u l=1.8u b=0
xrni8 rni7 rni8 vss rppd w=8u l=1.8u b=0
xrni9 rni8 rni9 vss rppd w=8u l=1.8u b=0
xrni10 rni9 rni10 vss rppd w=8u l=1.8u b=0
xrni11 rni10 rni11 vss rppd w=8u l=1.8u b=0
xrni12 rni11 rni12 vss rppd w=8u l=1.8u b=0
xrni13 rni12 rni13 vss rppd w=8u l=1.8u b=0
xrni14 rni13 rni14 vss rppd w=8u l=1.8u b=0
xrni15 rni14 rni15 vss rppd w=8u l=1.8u b=0
xrni16 rni15 rni16 vss rppd w=8u l=1.8u b=0
xrni17 rni16 rni17 vss rppd w=8u l=1.8u b=0
xrni18 rni17 rni18 vss rppd w=8u l=1.8u b=0
xrni19 rni18 rni19 vss rppd w=8u l=1.8u b=0
xrni20 rni19 rni20 vss rppd w=8u l=1.8u b=0
xrni21 rni20 rni21 vss rppd w=8u l=1.8u b=0
xrni22 rni21 rni22 vss rppd w=8u l=1.8u b=0
xrni23 rni22 rni23 vss rppd w=8u l=1.8u b=0
xrni24 rni23 rni24 vss rppd w=8u l=1.8u b=0
xrni25 rni24 rni25 vss rppd w=8u l=1.8u b=0
xrni26 rni25 tapn vss rppd w=8u l=1.8u b=0

* outer segment, tapn to dacn
* same unit
xrno1 tapn rno1 vss rppd w=8u l=1.8u b=0
xrno2 rno1 rno2 vss rppd w=8u l=1.8u b=0
xrno3 rno2 rno3 vss rppd w=8u l=1.8u b=0
xrno4 rno3 rno4 vss rppd w=8u l=1.8u b=0
xrno5 rno4 rno5 vss rppd w=8u l=1.8u b=0
xrno6 rno5 rno6 vss rppd w=8u l=1.8u b=0
xrno7 rno6 rno7 vss rppd w=8u l=1.8u b=0
xrno8 rno7 rno8 vss rppd w=8u l=1.8u b=0
xrno9 rno8 rno9 vss rppd w=8u l=1.8u b=0
xrno10 rno9 rno10 vss rppd w=8u l=1.8u b=0
xrno11 rno10 dacn vss rppd w=8u l=1.8u b=0

* wire loads
xcp dacp vss cparasitic c=20f
xcn dacn vss cparasitic c=20f
xctp tapp vss cparasitic c=20f
xctn tapn vss cparasitic c=20f
.ends dac_load
