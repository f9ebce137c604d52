* tsw: transmission gate between a and b, on when en = 1 (enb = complement, from the level above).
* Long channel (L = 1 um) because the kit's thresholds are lowest there (DR-7): at ss_cold, 1.08 V,
* with a and b at vcm = 0.55 V, R_on = 8.1 kOhm (limit 20 kOhm). NMOS and PMOS both 2u/1u: the
* smallest pair meeting R_on with a 2.5x margin, so the off-state load on a node stays a few fF.
.subckt tsw a b en enb vdd vss
* NMOS half: W = 2 um keeps R_on < 20 kOhm at ss_cold with the PMOS, L = 1 um per DR-7
XMn a en b vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS half: W = 2 um conducts near mid-rail where the NMOS is weakest at ss_cold
XMp a enb b vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tsw
