* msb unit capacitors, one cap_cmim each

.subckt msb_array tp tn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ vss

* 9.505 um square gives 64.01 Cu with the 40 aF/um edge
* vss ties the dummy ring of the layout, which has no device here
* p dac
xcp0 tp bp0 cap_cmim w=9.505u l=9.505u
xcp1 tp bp1 cap_cmim w=9.505u l=9.505u
xcp2 tp bp2 cap_cmim w=9.505u l=9.505u
xcp3 tp bp3 cap_cmim w=9.505u l=9.505u
xcp4 tp bp4 cap_cmim w=9.505u l=9.505u
xcp5 tp bp5 cap_cmim w=9.505u l=9.505u
xcp6 tp bp6 cap_cmim w=9.505u l=9.505u
xcp7 tp bp7 cap_cmim w=9.505u l=9.505u
xcp8 tp bp8 cap_cmim w=9.505u l=9.505u
xcp9 tp bp9 cap_cmim w=9.505u l=9.505u
xcp10 tp bp10 cap_cmim w=9.505u l=9.505u
xcp11 tp bp11 cap_cmim w=9.505u l=9.505u
xcp12 tp bp12 cap_cmim w=9.505u l=9.505u
xcp13 tp bp13 cap_cmim w=9.505u l=9.505u
xcp14 tp bp14 cap_cmim w=9.505u l=9.505u
xcp15 tp bp15 cap_cmim w=9.505u l=9.505u

* n dac
xcn0 tn bn0 cap_cmim w=9.505u l=9.505u
xcn1 tn bn1 cap_cmim w=9.505u l=9.505u
xcn2 tn bn2 cap_cmim w=9.505u l=9.505u
xcn3 tn bn3 cap_cmim w=9.505u l=9.505u
xcn4 tn bn4 cap_cmim w=9.505u l=9.505u
xcn5 tn bn5 cap_cmim w=9.505u l=9.505u
xcn6 tn bn6 cap_cmim w=9.505u l=9.505u
xcn7 tn bn7 cap_cmim w=9.505u l=9.505u
xcn8 tn bn8 cap_cmim w=9.505u l=9.505u
xcn9 tn bn9 cap_cmim w=9.505u l=9.505u
xcn10 tn bn10 cap_cmim w=9.505u l=9.505u
xcn11 tn bn11 cap_cmim w=9.505u l=9.505u
xcn12 tn bn12 cap_cmim w=9.505u l=9.505u
xcn13 tn bn13 cap_cmim w=9.505u l=9.505u
xcn14 tn bn14 cap_cmim w=9.505u l=9.505u
xcn15 tn bn15 cap_cmim w=9.505u l=9.505u

.ends msb_array
