* startup: cantrim_core from a supply ramp of 0 to vdd in 10 us, at the nominal codes in use
* (f code 29 with fh, Q code 32, trim blocks off). The bench's PTAT current is present from
* the start. The deck writes the bias and common-mode nodes; scripts/settle_post.py prints
* settle_us: the last time any of them is more than 2 mV from its final value (its value at 80 us).
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/cantrim_core.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vbench vb 0 {vdd}
Bptat vb ibias I=1u*(273.15+temper)/300.15
Rsp vcm inp 1k
Rsn vcm inn 1k
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
* f code 29 = 011101 with fh = 1; Q code 32 = 100000
Xdut vdd 0 ibias inp inn outp outn vcm 0 vdd vdd vdd 0 vdd vdd vdd 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 cph cam cantrim_core
.save v(vcm) v(outp) v(outn) v(xdut.a1p) v(xdut.a1n) v(xdut.xflt.b1p) v(xdut.xflt.b1n)
+ v(xdut.xflt.a2p) v(xdut.xflt.a2n) v(xdut.xflt.b2p) v(xdut.xflt.b2n) v(xdut.if_in) v(xdut.iq_in)
+ v(xdut.ig1) v(xdut.it1) v(xdut.iin) v(xdut.ibo1) v(xdut.ibuf) v(xdut.icp1)
.control
tran 20n 80u 0 100n
wrdata startup.txt v(vcm) v(outp) v(outn) v(xdut.a1p) v(xdut.a1n) v(xdut.xflt.b1p) v(xdut.xflt.b1n) v(xdut.xflt.a2p) v(xdut.xflt.a2n) v(xdut.xflt.b2p) v(xdut.xflt.b2n) v(xdut.if_in) v(xdut.iq_in) v(xdut.ig1) v(xdut.it1) v(xdut.iin) v(xdut.ibo1) v(xdut.ibuf) v(xdut.icp1)
.endc
.end
