* macro_wire.spice  a stand-in for the drawn macro's extracted wire
* Written for the model deck tests; values are round numbers, not the extraction's.

.subckt brulat pre_b rwl_en_b lat_en vdd vss
Cw0 pre_b vss 25f
Cw1 rwl_en_b vss 15f
Cw2 lat_en vss 47f
Cw3 rwl14 vss 29f
Cw4 rwl15 vss 29f
Cw5 rbl0 vss 8.5f
Cw6 wwl15 vss 34f
Cw7 wbl0 vss 7.5f
Cw8 wblb0 vss 7.0f
Cw9 wbl1 vss 7.5f
Cw10 wblb1 vss 7.0f
Cw11 wbl2 vss 7.5f
Cw12 wblb2 vss 7.0f
Cw13 wbl3 vss 7.5f
Cw14 wblb3 vss 7.0f
Cw15 wbl4 vss 7.5f
Cw16 wblb4 vss 7.0f
Cw17 wbl5 vss 7.5f
Cw18 wblb5 vss 7.0f
Cw19 wbl6 vss 7.5f
Cw20 wblb6 vss 7.0f
Cw21 wbl7 vss 7.5f
Cw22 wblb7 vss 7.0f
Cw23 wbl8 vss 7.5f
Cw24 wblb8 vss 7.0f
Cw25 wbl9 vss 7.5f
Cw26 wblb9 vss 7.0f
Cw27 wbl10 vss 7.5f
Cw28 wblb10 vss 7.0f
Cw29 wbl11 vss 7.5f
Cw30 wblb11 vss 7.0f
Cw31 wbl12 vss 7.5f
Cw32 wblb12 vss 7.0f
Cw33 wbl13 vss 7.5f
Cw34 wblb13 vss 7.0f
Cw35 wbl14 vss 7.5f
Cw36 wblb14 vss 7.0f
Cw37 wbl15 vss 7.5f
Cw38 wblb15 vss 7.0f
.ends
