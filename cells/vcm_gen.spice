* common-mode reference

.subckt vcm_gen vref vcm vss

* divider
* 0.5 um wide, 34 um in two legs, about 100 kohm each, 5 uW from 1 V at tt
* 50 kohm behind the 11.6 pF of top plates settles vcm within about 2 us of power-up,
* and the tens of nA that the ties return every conversion move it by about 3 mV
xrtop vref vcm vss rhigh w=0.5u l=16.5u b=1
xrbot vcm vss vss rhigh w=0.5u l=16.5u b=1

* filter
* about 2 pF holds vcm while the ties take their share of a conversion's charge
xcf vcm vss cap_cmim w=36u l=36u

* wire load estimate
cwvcm vcm vss 50f

.ends vcm_gen
