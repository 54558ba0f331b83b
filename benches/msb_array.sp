msb array unit and top-plate capacitances from the extracted layout

* every port is held by a source, so the ac current of a bottom plate's source
* gives its capacitance to the driven top plate alone, without its load to other nets
xdut tp tn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ vss msb_array

vtp tp 0 dc 0 ac 1
vtn tn 0 dc 0 ac 0
vvss vss 0 0
vbp0 bp0 0 0
vbp1 bp1 0 0
vbp2 bp2 0 0
vbp3 bp3 0 0
vbp4 bp4 0 0
vbp5 bp5 0 0
vbp6 bp6 0 0
vbp7 bp7 0 0
vbp8 bp8 0 0
vbp9 bp9 0 0
vbp10 bp10 0 0
vbp11 bp11 0 0
vbp12 bp12 0 0
vbp13 bp13 0 0
vbp14 bp14 0 0
vbp15 bp15 0 0
vbn0 bn0 0 0
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
vbn5 bn5 0 0
vbn6 bn6 0 0
vbn7 bn7 0 0
vbn8 bn8 0 0
vbn9 bn9 0 0
vbn10 bn10 0 0
vbn11 bn11 0 0
vbn12 bn12 0 0
vbn13 bn13 0 0
vbn14 bn14 0 0
vbn15 bn15 0 0

.control
set noaskquit
let scale = 1e15 / (2 * pi * 1e6)

* p side driven
ac lin 1 1meg 1meg
let units = vector(32)
let top_p_ff = mag(i(vtp)) * scale
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let units[$k] = mag(i(vbp$k)) * scale
end

* n side driven
alter vtp acmag=0
alter vtn acmag=1
ac lin 1 1meg 1meg
* the second analysis opens a new plot, so the p results are copied over from ac1
let top_n_ff = mag(i(vtn)) * scale
let units = ac1.units
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let units[$k + 16] = mag(i(vbn$k)) * scale
end

* figures
let unit_mean_ff = mean(units)
let unit_spread_pct = vecmax(abs(units / unit_mean_ff - 1)) * 100
let top_p_ff = ac1.top_p_ff
let top_mismatch_pct = abs(top_p_ff - top_n_ff) / (0.5 * (top_p_ff + top_n_ff)) * 100
print units
print unit_mean_ff
print unit_spread_pct
print top_p_ff
print top_n_ff
print top_mismatch_pct
.endc

.end
