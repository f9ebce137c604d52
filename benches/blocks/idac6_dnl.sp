* idac6 block bench: iout over all 128 (code, half) steps, end points, DNL and INL in LSB,
* compliance at full scale (iout at 0.15 V and at vdd - 0.35 V), supply current of the DAC.
* iref = 0.287 uA PTAT (scaled by (273.15+T)/300.15); iout held at 0.35 V (the bias diode's level).
* Models, temperature and vdd come from the caller.
.include netlist/idac6.spice
Vdd vdd 0 {vdd}
Bref 0 iref I = 0.287u*(temper+273.15)/300.15
Viout iout 0 dc 0.35
* step k = 2*code + half, swept 0 ... 127; bench-side bit drivers at 0 / vdd
Vk k 0 dc 0
Bhalf half 0 V = {vdd}*(floor((v(k)+0.25)/1) - 2*floor((v(k)+0.25)/2))
Bb0 b0 0 V = {vdd}*(floor((v(k)+0.25)/2) - 2*floor((v(k)+0.25)/4))
Bb1 b1 0 V = {vdd}*(floor((v(k)+0.25)/4) - 2*floor((v(k)+0.25)/8))
Bb2 b2 0 V = {vdd}*(floor((v(k)+0.25)/8) - 2*floor((v(k)+0.25)/16))
Bb3 b3 0 V = {vdd}*(floor((v(k)+0.25)/16) - 2*floor((v(k)+0.25)/32))
Bb4 b4 0 V = {vdd}*(floor((v(k)+0.25)/32) - 2*floor((v(k)+0.25)/64))
Bb5 b5 0 V = {vdd}*(floor((v(k)+0.25)/64) - 2*floor((v(k)+0.25)/128))
XDUT b5 b4 b3 b2 b1 b0 half iref iout vdd 0 idac6
.control
dc vk 0 127 1
let iv = i(viout)
let idd = -i(vdd)
let lsb = (iv[127] - iv[0])/127
let stp = (iv[1,127] - iv[0,126])/lsb
let dnl = stp - 1
let kk = v(k)
let inl = (iv - iv[0] - kk*lsb)/lsb
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let step_min = vecmin(stp)
let i_zero = iv[0]
let i_fs = iv[127]
let i_lsb = 2*lsb
let i_c29h = iv[59]
let i_c63 = iv[126]
let idd_0 = idd[0]
let idd_fs = idd[127]
echo "dac_i_zero = $&i_zero"
echo "dac_i_code29h = $&i_c29h"
echo "dac_i_code63 = $&i_c63"
echo "dac_i_fullscale = $&i_fs"
echo "dac_lsb = $&i_lsb"
echo "dac_dnl_max_lsb = $&dnl_max"
echo "dac_inl_max_lsb = $&inl_max"
echo "dac_min_step_lsb = $&step_min"
echo "dac_idd_code0 = $&idd_0"
echo "dac_idd_fullscale = $&idd_fs"
* compliance at full scale: iout at 0.15 V and at vdd - 0.35 V, relative to 0.35 V
alter vk dc = 127
dc viout 0.1 1.2 0.01
let ifs = dc1.i_fs
let vhi = v(vdd)[0] - 0.35
meas dc i_lo find i(viout) at=0.15
meas dc i_hi find i(viout) at=$&vhi
let c_lo = i_lo/ifs
let c_hi = i_hi/ifs
echo "dac_fs_ratio_at_0v15 = $&c_lo"
echo "dac_fs_ratio_at_vdd_m0v35 = $&c_hi"
.endc
.end
