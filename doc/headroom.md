# Headroom: ota_gyr, ota_term, obuf

Each device's saturation margin, margin = VDS - max(VDSsat, 4 UT) (VDSsat is the PSP model's
`vdss`; 4 UT is the weak-inversion limit), from `.op` with the outputs forced to vcm + 25 mV
(outp, 0.575 V) and vcm - 25 mV (outn, 0.525 V), inputs at vcm = 0.55 V (obuf: inputs and feedback
inputs at the forced output levels, as with the loop closed), bias currents PTAT (1.00 uA at 27 C
scaled by (273.15 + T)/300.15). Limit: 60 mV. Schematic, first cut.

Runs: one `.op` deck per cell and corner (ota_term once at a 0.15 uA and once at a 0.45 uA
tail), made while designing the first cut and not kept in the repository; ss_cold = mos_ss,
cap_wcs, -40 C, 1.08 V; ff_hot = mos_ff, cap_bcs, 85 C, 1.32 V.

Not judged: diode-connected devices (gate on drain: saturated by construction) and the
neutralisers MN_Np/MN_Nn of ota_term (source on drain: capacitors). The lower device of a
series stack (MN_CTPB, MN_CTNB, MN_RB in ota_gyr: two unit devices in series make half the unit
current) is half of one 2L device and sits in triode by construction; the stack keeps its
margin (the upper device's row).

Open: MP_RK, the cascode on the PMOS reference diode (high-swing connection, not in the
signal path), is in triode at ff_hot in all three cells: its VDS is VSG(MP_R) - VDS(MP_T), and
at ff_hot the PMOS VSG (0.25 V) is below the top-source VDS. It still copies the top-source
VDS onto MP_R (within its triode drop, under 40 mV). Next cut: close the reference diode through a
PMOS level-shift follower (vpr one VSG above the cascode's drain), which leaves MP_RK about 0.2 V.

### ota_gyr

| device | VDS ss_cold | margin ss_cold | VDS ff_hot | margin ff_hot | note |
|---|---|---|---|---|---|
| MN_D | 0.311 | 216 mV | 0.176 | 30 mV | diode |
| MN_T | 0.231 | 137 mV | 0.413 | 266 mV |  |
| MN_PP | 0.677 | 590 mV | 0.514 | 380 mV |  |
| MN_PN | 0.677 | 590 mV | 0.515 | 381 mV |  |
| MN_BP | 0.317 | 223 mV | 0.267 | 120 mV |  |
| MN_BN | 0.315 | 221 mV | 0.264 | 118 mV |  |
| MN_KP | 0.258 | 169 mV | 0.308 | 173 mV |  |
| MN_KN | 0.210 | 121 mV | 0.261 | 125 mV |  |
| MP_KP | 0.333 | 240 mV | 0.353 | 210 mV |  |
| MP_KN | 0.382 | 290 mV | 0.403 | 260 mV |  |
| MP_TP | 0.172 | 79 mV | 0.392 | 248 mV |  |
| MP_TN | 0.173 | 79 mV | 0.392 | 248 mV |  |
| MP_CP | 0.172 | 83 mV | 0.392 | 253 mV |  |
| MP_CN | 0.173 | 84 mV | 0.392 | 253 mV |  |
| MN_RA | 0.296 | 207 mV | 0.267 | 130 mV |  |
| MN_RB | 0.022 | -72 mV | 0.034 | -113 mV | lower half of a series stack |
| MN_RK | 0.303 | 217 mV | 0.727 | 595 mV |  |
| MP_RK | 0.285 | 192 mV | 0.014 | -185 mV | BELOW 60 mV (open, see text) |
| MP_R | 0.173 | 79 mV | 0.278 | 134 mV |  |
| MN_PB | 0.422 | 331 mV | 0.564 | 414 mV |  |
| MP_PB | 0.658 | 447 mV | 0.756 | 340 mV | diode |
| MP_NB | 0.386 | 175 mV | 0.864 | 448 mV |  |
| MN_NA | 0.359 | 273 mV | 0.180 | 45 mV | diode |
| MN_NB | 0.336 | 225 mV | 0.276 | 73 mV | diode |
| MN_CTPA | 0.241 | 152 mV | 0.407 | 270 mV |  |
| MN_CTPB | 0.022 | -73 mV | 0.036 | -111 mV | lower half of a series stack |
| MN_CTNA | 0.220 | 130 mV | 0.386 | 249 mV |  |
| MN_CTNB | 0.021 | -73 mV | 0.036 | -111 mV | lower half of a series stack |
| MN_S1 | 0.385 | 299 mV | 0.619 | 489 mV |  |
| MN_S2 | 0.380 | 295 mV | 0.606 | 477 mV |  |
| MN_S3 | 0.406 | 321 mV | 0.640 | 512 mV |  |
| MN_S4 | 0.401 | 316 mV | 0.628 | 498 mV |  |
| MN_CF | 0.642 | 547 mV | 1.049 | 889 mV |  |
| MP_CM | 0.438 | 349 mV | 0.271 | 132 mV | diode |
| MP_CX | 0.433 | 345 mV | 0.258 | 122 mV | diode |

### ota_term (0.15 uA tail)

| device | VDS ss_cold | margin ss_cold | VDS ff_hot | margin ff_hot | note |
|---|---|---|---|---|---|
| MN_D | 0.295 | 206 mV | 0.140 | 2 mV | diode |
| MN_T | 0.232 | 142 mV | 0.433 | 296 mV |  |
| MN_PP | 0.643 | 556 mV | 0.532 | 398 mV |  |
| MN_PN | 0.643 | 557 mV | 0.532 | 399 mV |  |
| MN_NP | 0.000 | -86 mV | 0.000 | -133 mV | capacitor |
| MN_NN | 0.000 | -86 mV | 0.000 | -133 mV | capacitor |
| MN_O | 0.275 | 189 mV | 0.108 | -24 mV | diode |
| MN_BP | 0.314 | 227 mV | 0.249 | 116 mV |  |
| MN_BN | 0.312 | 225 mV | 0.246 | 114 mV |  |
| MN_KP | 0.261 | 174 mV | 0.326 | 194 mV |  |
| MN_KN | 0.213 | 126 mV | 0.279 | 146 mV |  |
| MP_KP | 0.300 | 211 mV | 0.391 | 252 mV |  |
| MP_KN | 0.350 | 260 mV | 0.440 | 302 mV |  |
| MP_TP | 0.205 | 115 mV | 0.354 | 215 mV |  |
| MP_TN | 0.205 | 115 mV | 0.355 | 216 mV |  |
| MP_CP | 0.205 | 119 mV | 0.354 | 221 mV |  |
| MP_CN | 0.205 | 119 mV | 0.355 | 222 mV |  |
| MN_R1 | 0.201 | 111 mV | 0.407 | 270 mV |  |
| MN_RP | 0.438 | 352 mV | 0.634 | 500 mV |  |
| MN_R2 | 0.323 | 236 mV | 0.274 | 142 mV |  |
| MN_RK | 0.316 | 230 mV | 0.767 | 635 mV |  |
| MP_RK | 0.240 | 150 mV | 0.018 | -150 mV | BELOW 60 mV (open, see text) |
| MP_R | 0.201 | 112 mV | 0.261 | 123 mV |  |
| MN_PB | 0.405 | 318 mV | 0.644 | 512 mV |  |
| MP_PB | 0.675 | 456 mV | 0.676 | 311 mV | diode |
| MP_NB | 0.386 | 166 mV | 0.902 | 537 mV |  |
| MN_NA | 0.350 | 265 mV | 0.150 | 18 mV | diode |
| MN_NB | 0.343 | 222 mV | 0.268 | 65 mV | diode |
| MN_CTP | 0.269 | 182 mV | 0.460 | 328 mV |  |
| MN_CTN | 0.248 | 161 mV | 0.439 | 306 mV |  |
| MN_S1 | 0.414 | 329 mV | 0.656 | 528 mV |  |
| MN_S2 | 0.395 | 310 mV | 0.628 | 500 mV |  |
| MN_S3 | 0.436 | 351 mV | 0.678 | 550 mV |  |
| MN_S4 | 0.416 | 332 mV | 0.650 | 521 mV |  |
| MN_CF | 0.348 | 261 mV | 0.312 | 180 mV |  |
| MN_CFK | 0.316 | 231 mV | 0.776 | 646 mV |  |
| MP_CM | 0.416 | 330 mV | 0.231 | 98 mV | diode |
| MP_CX | 0.397 | 313 mV | 0.203 | 73 mV | diode |

### ota_term (0.45 uA tail)

| device | VDS ss_cold | margin ss_cold | VDS ff_hot | margin ff_hot | note |
|---|---|---|---|---|---|
| MN_D | 0.333 | 234 mV | 0.200 | 46 mV | diode |
| MN_T | 0.208 | 110 mV | 0.399 | 245 mV |  |
| MN_PP | 0.667 | 580 mV | 0.566 | 432 mV |  |
| MN_PN | 0.667 | 580 mV | 0.566 | 433 mV |  |
| MN_NP | 0.000 | -86 mV | 0.000 | -133 mV | capacitor |
| MN_NN | 0.000 | -86 mV | 0.000 | -133 mV | capacitor |
| MN_O | 0.275 | 189 mV | 0.108 | -24 mV | diode |
| MN_BP | 0.314 | 227 mV | 0.249 | 116 mV |  |
| MN_BN | 0.312 | 225 mV | 0.246 | 114 mV |  |
| MN_KP | 0.261 | 174 mV | 0.326 | 194 mV |  |
| MN_KN | 0.213 | 126 mV | 0.279 | 146 mV |  |
| MP_KP | 0.300 | 211 mV | 0.391 | 252 mV |  |
| MP_KN | 0.350 | 260 mV | 0.441 | 302 mV |  |
| MP_TP | 0.205 | 111 mV | 0.354 | 208 mV |  |
| MP_TN | 0.205 | 111 mV | 0.354 | 209 mV |  |
| MP_CP | 0.205 | 119 mV | 0.354 | 221 mV |  |
| MP_CN | 0.205 | 119 mV | 0.354 | 221 mV |  |
| MN_R1 | 0.176 | 77 mV | 0.372 | 217 mV |  |
| MN_RP | 0.444 | 357 mV | 0.641 | 507 mV |  |
| MN_R2 | 0.322 | 235 mV | 0.274 | 141 mV |  |
| MN_RK | 0.298 | 212 mV | 0.739 | 607 mV |  |
| MP_RK | 0.273 | 179 mV | 0.037 | -126 mV | BELOW 60 mV (open, see text) |
| MP_R | 0.186 | 92 mV | 0.271 | 125 mV |  |
| MN_PB | 0.405 | 318 mV | 0.644 | 512 mV |  |
| MP_PB | 0.675 | 456 mV | 0.676 | 311 mV | diode |
| MP_NB | 0.386 | 166 mV | 0.902 | 537 mV |  |
| MN_NA | 0.350 | 265 mV | 0.150 | 18 mV | diode |
| MN_NB | 0.343 | 222 mV | 0.268 | 65 mV | diode |
| MN_CTP | 0.269 | 182 mV | 0.460 | 328 mV |  |
| MN_CTN | 0.248 | 161 mV | 0.439 | 306 mV |  |
| MN_S1 | 0.414 | 329 mV | 0.656 | 528 mV |  |
| MN_S2 | 0.395 | 310 mV | 0.628 | 500 mV |  |
| MN_S3 | 0.436 | 351 mV | 0.678 | 550 mV |  |
| MN_S4 | 0.416 | 332 mV | 0.650 | 521 mV |  |
| MN_CF | 0.348 | 261 mV | 0.312 | 180 mV |  |
| MN_CFK | 0.316 | 231 mV | 0.776 | 646 mV |  |
| MP_CM | 0.416 | 330 mV | 0.231 | 98 mV | diode |
| MP_CX | 0.397 | 313 mV | 0.203 | 73 mV | diode |

### obuf

| device | VDS ss_cold | margin ss_cold | VDS ff_hot | margin ff_hot | note |
|---|---|---|---|---|---|
| MN_D | 0.337 | 224 mV | 0.241 | 62 mV | diode |
| MN_TI | 0.248 | 135 mV | 0.440 | 261 mV |  |
| MN_TF | 0.248 | 135 mV | 0.440 | 261 mV |  |
| MN_IP | 0.654 | 566 mV | 0.585 | 451 mV |  |
| MN_IN | 0.654 | 567 mV | 0.585 | 451 mV |  |
| MN_FP | 0.654 | 567 mV | 0.585 | 451 mV |  |
| MN_FN | 0.654 | 567 mV | 0.585 | 451 mV |  |
| MN_BP | 0.360 | 247 mV | 0.297 | 117 mV |  |
| MN_BN | 0.358 | 245 mV | 0.294 | 115 mV |  |
| MN_KP | 0.215 | 128 mV | 0.278 | 146 mV |  |
| MN_KN | 0.167 | 80 mV | 0.231 | 99 mV |  |
| MP_KP | 0.327 | 238 mV | 0.450 | 314 mV |  |
| MP_KN | 0.377 | 288 mV | 0.500 | 363 mV |  |
| MP_TP | 0.178 | 90 mV | 0.295 | 161 mV |  |
| MP_TN | 0.178 | 91 mV | 0.295 | 161 mV |  |
| MP_CP | 0.178 | 86 mV | 0.295 | 153 mV |  |
| MP_CN | 0.178 | 86 mV | 0.295 | 154 mV |  |
| MN_R | 0.356 | 243 mV | 0.313 | 134 mV |  |
| MN_RK | 0.294 | 208 mV | 0.753 | 622 mV |  |
| MP_RK | 0.247 | 159 mV | 0.018 | -133 mV | BELOW 60 mV (open, see text) |
| MP_R | 0.184 | 96 mV | 0.236 | 102 mV |  |
| MN_PB | 0.436 | 323 mV | 0.720 | 541 mV |  |
| MP_PB | 0.644 | 443 mV | 0.600 | 290 mV | diode |
| MP_NB | 0.347 | 146 mV | 0.859 | 549 mV |  |
| MN_NA | 0.364 | 278 mV | 0.163 | 31 mV | diode |
| MN_NB | 0.370 | 239 mV | 0.298 | 85 mV | diode |
| MN_CTP | 0.242 | 129 mV | 0.424 | 245 mV |  |
| MN_CTN | 0.220 | 107 mV | 0.403 | 223 mV |  |
| MN_S1 | 0.387 | 301 mV | 0.613 | 483 mV |  |
| MN_S2 | 0.387 | 302 mV | 0.613 | 484 mV |  |
| MN_S3 | 0.409 | 324 mV | 0.634 | 505 mV |  |
| MN_S4 | 0.409 | 323 mV | 0.634 | 505 mV |  |
| MP_CM | 0.451 | 359 mV | 0.283 | 141 mV | diode |
| MP_CX | 0.451 | 359 mV | 0.283 | 141 mV | diode |
