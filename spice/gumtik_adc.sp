* Gumtik converter

.subckt gumtik_adc vdda vddd vss vin vrefh vrefl clk cal trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3 trim7_0 trim7_1 trim7_2 trim7_3 trim8_0 trim8_1 trim8_2 trim8_3 trim9_0 trim9_1 trim9_2 trim9_3 trim10_0 trim10_1 trim10_2 trim10_3 trim11_0 trim11_1 trim11_2 trim11_3 trim12_0 trim12_1 trim12_2 trim12_3 trim13_0 trim13_1 trim13_2 trim13_3 trim14_0 trim14_1 trim14_2 trim14_3 trim15_0 trim15_1 trim15_2 trim15_3 d0 d1 d2 d3 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15

* divide the references
xladder vrefh vrefl vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 gumtik_ladder

* bias the tails
xbias vdda vss vbp gumtik_bias

* make the phases
xphase vddd vss clk az hdr_b pd trk ev srl gumtik_phase

* compare against each tap, half step tied to cal
xcmp1 vdda vss vin tap1 vbp cal cal az hdr_b pd trk ev trim1_0 trim1_1 trim1_2 trim1_3 outp1 outn1 gumtik_cmp
xcmp2 vdda vss vin tap2 vbp cal cal az hdr_b pd trk ev trim2_0 trim2_1 trim2_2 trim2_3 outp2 outn2 gumtik_cmp
xcmp3 vdda vss vin tap3 vbp cal cal az hdr_b pd trk ev trim3_0 trim3_1 trim3_2 trim3_3 outp3 outn3 gumtik_cmp
xcmp4 vdda vss vin tap4 vbp cal cal az hdr_b pd trk ev trim4_0 trim4_1 trim4_2 trim4_3 outp4 outn4 gumtik_cmp
xcmp5 vdda vss vin tap5 vbp cal cal az hdr_b pd trk ev trim5_0 trim5_1 trim5_2 trim5_3 outp5 outn5 gumtik_cmp
xcmp6 vdda vss vin tap6 vbp cal cal az hdr_b pd trk ev trim6_0 trim6_1 trim6_2 trim6_3 outp6 outn6 gumtik_cmp
xcmp7 vdda vss vin tap7 vbp cal cal az hdr_b pd trk ev trim7_0 trim7_1 trim7_2 trim7_3 outp7 outn7 gumtik_cmp
xcmp8 vdda vss vin tap8 vbp cal cal az hdr_b pd trk ev trim8_0 trim8_1 trim8_2 trim8_3 outp8 outn8 gumtik_cmp
xcmp9 vdda vss vin tap9 vbp cal cal az hdr_b pd trk ev trim9_0 trim9_1 trim9_2 trim9_3 outp9 outn9 gumtik_cmp
xcmp10 vdda vss vin tap10 vbp cal cal az hdr_b pd trk ev trim10_0 trim10_1 trim10_2 trim10_3 outp10 outn10 gumtik_cmp
xcmp11 vdda vss vin tap11 vbp cal cal az hdr_b pd trk ev trim11_0 trim11_1 trim11_2 trim11_3 outp11 outn11 gumtik_cmp
xcmp12 vdda vss vin tap12 vbp cal cal az hdr_b pd trk ev trim12_0 trim12_1 trim12_2 trim12_3 outp12 outn12 gumtik_cmp
xcmp13 vdda vss vin tap13 vbp cal cal az hdr_b pd trk ev trim13_0 trim13_1 trim13_2 trim13_3 outp13 outn13 gumtik_cmp
xcmp14 vdda vss vin tap14 vbp cal cal az hdr_b pd trk ev trim14_0 trim14_1 trim14_2 trim14_3 outp14 outn14 gumtik_cmp
xcmp15 vdda vss vin tap15 vbp cal cal az hdr_b pd trk ev trim15_0 trim15_1 trim15_2 trim15_3 outp15 outn15 gumtik_cmp

* encode the decisions
xencoder vddd vss srl outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 d0 d1 d2 d3 gumtik_encoder

* load the shared lines, estimates
* The comparators stand in one column about 250 um long, so each shared line is
* taken as 250 um of Metal2 at 0.2 fF/um. Replace these with extracted values once
* the converter is drawn.
cw_az az vss 50f
cw_hdr_b hdr_b vss 50f
cw_pd pd vss 50f
cw_trk trk vss 50f
cw_ev ev vss 50f
cw_srl srl vss 50f
cw_vbp vbp vss 50f
cw_vin vin vss 50f
cw_cal cal vss 50f
cw_tap1 tap1 vss 10f
cw_tap2 tap2 vss 10f
cw_tap3 tap3 vss 10f
cw_tap4 tap4 vss 10f
cw_tap5 tap5 vss 10f
cw_tap6 tap6 vss 10f
cw_tap7 tap7 vss 10f
cw_tap8 tap8 vss 10f
cw_tap9 tap9 vss 10f
cw_tap10 tap10 vss 10f
cw_tap11 tap11 vss 10f
cw_tap12 tap12 vss 10f
cw_tap13 tap13 vss 10f
cw_tap14 tap14 vss 10f
cw_tap15 tap15 vss 10f
cw_outp1 outp1 vss 4f
cw_outn1 outn1 vss 4f
cw_outp2 outp2 vss 4f
cw_outn2 outn2 vss 4f
cw_outp3 outp3 vss 4f
cw_outn3 outn3 vss 4f
cw_outp4 outp4 vss 4f
cw_outn4 outn4 vss 4f
cw_outp5 outp5 vss 4f
cw_outn5 outn5 vss 4f
cw_outp6 outp6 vss 4f
cw_outn6 outn6 vss 4f
cw_outp7 outp7 vss 4f
cw_outn7 outn7 vss 4f
cw_outp8 outp8 vss 4f
cw_outn8 outn8 vss 4f
cw_outp9 outp9 vss 4f
cw_outn9 outn9 vss 4f
cw_outp10 outp10 vss 4f
cw_outn10 outn10 vss 4f
cw_outp11 outp11 vss 4f
cw_outn11 outn11 vss 4f
cw_outp12 outp12 vss 4f
cw_outn12 outn12 vss 4f
cw_outp13 outp13 vss 4f
cw_outn13 outn13 vss 4f
cw_outp14 outp14 vss 4f
cw_outn14 outn14 vss 4f
cw_outp15 outp15 vss 4f
cw_outn15 outn15 vss 4f

.ends gumtik_adc
