* Gumtik offset trim array

.subckt gumtik_trim vdda vss outp outn cal trim0 trim1 trim2 trim3

* bit complements
xi0p b0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi0n b0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p b1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi1n b1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p b2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi2n b2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi3p b3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi3n b3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xicp calb cal vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xicn calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u

* outp side, on while the bit is high
* Each unit is an NMOS with its gate on the bit and its channel on the output, so it is
* inverted whenever the output is below vdda - VTN. Unit 0.3u x 0.13u.
xcp0 outp trim0 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp1 outp trim1 outp vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xcp2 outp trim2 outp vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xcp3 outp trim3 outp vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xcph outp calb outp vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* outn side, on while the bit is low
xcn0 outn b0 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn1 outn b1 outn vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xcn2 outn b2 outn vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xcn3 outn b3 outn vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xcnh outn cal outn vss sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends gumtik_trim
