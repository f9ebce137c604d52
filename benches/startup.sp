* startup: cantrim_core from a supply ramp of 0 to vdd in 10 us, at the nominal codes in use
* (f code 29 with fh, Q code 32, trim blocks off). The bench's PTAT current is present from
* the start. The deck first takes the use operating point at the same codes as
* scripts/trim_bench.py takes it (its OPTRAN, then op, vdd at its value; startup_op.txt), then
* runs the ramp and writes the bias and filter nodes over 80 us (startup.txt).
* scripts/settle_post.py prints settle_us: the last time any of them is more than 2 mV from its
* use operating-point value; a node still off at the end of the run has not settled
* (settle_us = the run's length, 80 us, with a comment line naming it). A node stuck from the
* ramp (the first cut's latch) thus fails, where settling to its own final value at 80 us
* passed it (design review NR-4).
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/cantrim_core.spice
* the supply: DC at vdd for the operating point; the control block gives it the ramp for the
* run (a pwl source, even held at vdd, stopped the operating point at tt: startup bench,
* schematic, tt)
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}
* PTAT bias, 1.00 uA at 27 C, present from the start: an independent source whose value the
* control block sets from the temperature (with a B source, which source stepping does not
* scale, the operating point at ss_cold ended in NaN: startup bench, schematic, ss_cold; with
* this source, as in scripts/trim_bench.py, it converges)
Iptat vb ibias 0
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
set num_threads=1
let iptat = 1u*(273.15 + $temp)/300.15
alter iptat dc = iptat
let vh = @vdd[dc]
* the use operating point first, on the fresh circuit as scripts/trim_bench.py takes it before
* its .ac (its OPTRAN, then op). Taken after the run, from the run's last state, it failed at
* ss_cold (gmin and source stepping ended in NaN, the transient op from there stopped: startup
* bench, schematic, ss_cold).
optran 1 1 1 50n 80u 0
op
wrdata startup_op.txt v(vcm) v(outp) v(outn) v(xdut.a1p) v(xdut.a1n) v(xdut.xflt.b1p) v(xdut.xflt.b1n) v(xdut.xflt.a2p) v(xdut.xflt.a2n) v(xdut.xflt.b2p) v(xdut.xflt.b2n) v(xdut.if_in) v(xdut.iq_in) v(xdut.ig1) v(xdut.it1) v(xdut.iin) v(xdut.ibo1) v(xdut.ibuf) v(xdut.icp1)
* the run: the supply ramps from 0 to vdd in 10 us
alter @vdd[pwl] = [ 0 0 10u $&vh ]
tran 20n 80u 0 100n
wrdata startup.txt v(vcm) v(outp) v(outn) v(xdut.a1p) v(xdut.a1n) v(xdut.xflt.b1p) v(xdut.xflt.b1n) v(xdut.xflt.a2p) v(xdut.xflt.a2n) v(xdut.xflt.b2p) v(xdut.xflt.b2n) v(xdut.if_in) v(xdut.iq_in) v(xdut.ig1) v(xdut.it1) v(xdut.iin) v(xdut.ibo1) v(xdut.ibuf) v(xdut.icp1)
.endc
.end
