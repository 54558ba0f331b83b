* common-mode reference

.subckt vcm_gen vref vcm vss

* divider
* 0.5 um wide, 242 um long in 13 legs, about 0.78 Mohm each, 0.64 uW from 1 V at tt
xrtop vref vcm vss rhigh w=0.5u l=18u b=12
xrbot vcm vss vss rhigh w=0.5u l=18u b=12

* filter
* about 2 pF, so the ties' common-mode charge moves vcm by millivolts
xcf vcm vss cap_cmim w=36u l=36u

* wire load estimate
cwvcm vcm vss 50f

.ends vcm_gen
