* binary capacitors built from separate Cu, so each Cu keeps its own mismatch draw

.subckt lsb_array tp tn
+ bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23
+ bn16 bn17 bn18 bn19 bn20 bn21 bn22 bn23

* Cu is 1.14 x 1.145 um, the smallest area that rule MIM.f allows
* p dac
xcp16_0 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_1 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_2 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_3 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_4 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_5 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_6 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_7 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_8 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_9 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_10 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_11 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_12 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_13 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_14 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_15 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_16 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_17 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_18 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_19 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_20 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_21 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_22 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_23 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_24 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_25 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_26 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_27 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_28 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_29 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_30 tp bp16 cap_cmim w=1.14u l=1.145u
xcp16_31 tp bp16 cap_cmim w=1.14u l=1.145u
xcp17_0 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_1 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_2 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_3 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_4 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_5 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_6 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_7 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_8 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_9 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_10 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_11 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_12 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_13 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_14 tp bp17 cap_cmim w=1.14u l=1.145u
xcp17_15 tp bp17 cap_cmim w=1.14u l=1.145u
xcp18_0 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_1 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_2 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_3 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_4 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_5 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_6 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_7 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_8 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_9 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_10 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_11 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_12 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_13 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_14 tp bp18 cap_cmim w=1.14u l=1.145u
xcp18_15 tp bp18 cap_cmim w=1.14u l=1.145u
xcp19_0 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_1 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_2 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_3 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_4 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_5 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_6 tp bp19 cap_cmim w=1.14u l=1.145u
xcp19_7 tp bp19 cap_cmim w=1.14u l=1.145u
xcp20_0 tp bp20 cap_cmim w=1.14u l=1.145u
xcp20_1 tp bp20 cap_cmim w=1.14u l=1.145u
xcp20_2 tp bp20 cap_cmim w=1.14u l=1.145u
xcp20_3 tp bp20 cap_cmim w=1.14u l=1.145u
xcp21_0 tp bp21 cap_cmim w=1.14u l=1.145u
xcp21_1 tp bp21 cap_cmim w=1.14u l=1.145u
xcp22_0 tp bp22 cap_cmim w=1.14u l=1.145u
xcp23_0 tp bp23 cap_cmim w=1.14u l=1.145u

* n dac
xcn16_0 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_1 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_2 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_3 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_4 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_5 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_6 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_7 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_8 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_9 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_10 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_11 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_12 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_13 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_14 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_15 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_16 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_17 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_18 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_19 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_20 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_21 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_22 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_23 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_24 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_25 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_26 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_27 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_28 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_29 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_30 tn bn16 cap_cmim w=1.14u l=1.145u
xcn16_31 tn bn16 cap_cmim w=1.14u l=1.145u
xcn17_0 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_1 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_2 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_3 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_4 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_5 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_6 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_7 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_8 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_9 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_10 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_11 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_12 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_13 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_14 tn bn17 cap_cmim w=1.14u l=1.145u
xcn17_15 tn bn17 cap_cmim w=1.14u l=1.145u
xcn18_0 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_1 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_2 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_3 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_4 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_5 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_6 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_7 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_8 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_9 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_10 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_11 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_12 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_13 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_14 tn bn18 cap_cmim w=1.14u l=1.145u
xcn18_15 tn bn18 cap_cmim w=1.14u l=1.145u
xcn19_0 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_1 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_2 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_3 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_4 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_5 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_6 tn bn19 cap_cmim w=1.14u l=1.145u
xcn19_7 tn bn19 cap_cmim w=1.14u l=1.145u
xcn20_0 tn bn20 cap_cmim w=1.14u l=1.145u
xcn20_1 tn bn20 cap_cmim w=1.14u l=1.145u
xcn20_2 tn bn20 cap_cmim w=1.14u l=1.145u
xcn20_3 tn bn20 cap_cmim w=1.14u l=1.145u
xcn21_0 tn bn21 cap_cmim w=1.14u l=1.145u
xcn21_1 tn bn21 cap_cmim w=1.14u l=1.145u
xcn22_0 tn bn22 cap_cmim w=1.14u l=1.145u
xcn23_0 tn bn23 cap_cmim w=1.14u l=1.145u

.ends lsb_array
