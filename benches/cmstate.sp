* cmstate: cantrim_core in use started from each wrong common-mode state of the filter: A nodes
* high and B nodes low (the first cut's latch at ss_cold: A 1.03 V, B 0.24 V), and the reverse,
* set with .ic and started with uic (every other node at zero: the bias comes up while the filter
* sits in the wrong state; ngspice's operating point would discard the .ic where Newton fails,
* at -40 C), at f codes 0 and 63 (Q code 32, trim blocks off). After 40 us every filter node's
* common mode must be back at vcm: cm_dev_mv is the largest distance of any of the eight node
* pairs' common mode (A1, B1, A2, B2) from vcm, averaged over the last 2 us, per case; a filter
* with a second DC state stays away by hundreds of mV. Maximum step 10 ns: with the self-cascode
* tails, the case f code 0, A low, B high at ss_cold stopped on 'timestep too small' at 13.7 us
* with 20 ns (A1's common mode swings 0.37 V in 0.5 us there); at 10 ns it runs through.
.include $ROOT/netlist/filter.spice
.include $ROOT/netlist/cantrim_core.spice
.param vah=1.0 vbl=0.25
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}
* PTAT bias: 1.00 uA at 27 C
Bptat vb ibias I=1u*(273.15+temper)/300.15
* input pins held at vcm through the source's 1 kOhm per side
Rsp vcm inp 1k
Rsn vcm inn 1k
XCl1 outp 0 cap_cmim w=11.5u l=11.5u
XCl2 outn 0 cap_cmim w=11.5u l=11.5u
Vfc5 fc5 0 0
Vfc4 fc4 0 0
Vfc3 fc3 0 0
Vfc2 fc2 0 0
Vfc1 fc1 0 0
Vfc0 fc0 0 0
Vfh fh 0 0
Vqc5 qc5 0 {vdd}
Vqc4 qc4 0 0
Vqc3 qc3 0 0
Vqc2 qc2 0 0
Vqc1 qc1 0 0
Vqc0 qc0 0 0
Vlo lo 0 0
Xdut vdd 0 ibias inp inn outp outn vcm fc5 fc4 fc3 fc2 fc1 fc0 fh qc5 qc4 qc3 qc2 qc1 qc0
+ lo lo lo lo lo lo lo lo lo cph cam cantrim_core
* the wrong state: A nodes at vah, B nodes at vbl (swapped by alterparam for the reverse case)
.ic v(xdut.a1p)={vah} v(xdut.a1n)={vah} v(xdut.xflt.a2p)={vah} v(xdut.xflt.a2n)={vah}
.ic v(xdut.xflt.b1p)={vbl} v(xdut.xflt.b1n)={vbl} v(xdut.xflt.b2p)={vbl} v(xdut.xflt.b2n)={vbl}
* common modes of the four node pairs less vcm (bench elements, for the measures)
Bca1 ca1 0 V=(v(xdut.a1p)+v(xdut.a1n))/2-v(vcm)
Bcb1 cb1 0 V=(v(xdut.xflt.b1p)+v(xdut.xflt.b1n))/2-v(vcm)
Bca2 ca2 0 V=(v(xdut.xflt.a2p)+v(xdut.xflt.a2n))/2-v(vcm)
Bcb2 cb2 0 V=(v(xdut.xflt.b2p)+v(xdut.xflt.b2n))/2-v(vcm)
.save v(ca1) v(cb1) v(ca2) v(cb2)
.control
let vh = @vdd[dc]
* case loop: f code 0 then 63; A high / B low, A low / B high, all low
foreach fcode 0 63
  foreach st 1 2 3
    if $st = 1
      alterparam vah = 1.0
      alterparam vbl = 0.25
    end
    if $st = 2
      alterparam vah = 0.25
      alterparam vbl = 1.0
    end
    if $st = 3
      alterparam vah = 0.25
      alterparam vbl = 0.25
    end
    reset
    if $fcode = 63
      alter vfc5 dc = vh
      alter vfc4 dc = vh
      alter vfc3 dc = vh
      alter vfc2 dc = vh
      alter vfc1 dc = vh
      alter vfc0 dc = vh
      alter vfh dc = vh
    end
    tran 10n 40u 0 10n uic
    meas tran sa1 find v(ca1) at=20n
    meas tran sb1 find v(cb1) at=20n
    echo "# f code $fcode, start $st: CM - vcm at 20 ns: A1 $&sa1 B1 $&sb1 V"
    meas tran ea1 avg v(ca1) from=38u to=40u
    meas tran eb1 avg v(cb1) from=38u to=40u
    meas tran ea2 avg v(ca2) from=38u to=40u
    meas tran eb2 avg v(cb2) from=38u to=40u
    let ev = vector(4)
    let ev[0] = abs(ea1)
    let ev[1] = abs(eb1)
    let ev[2] = abs(ea2)
    let ev[3] = abs(eb2)
    let e_mv = vecmax(ev)*1000
    echo "# f code $fcode, start $st: CM - vcm at 40 us: A1 $&ea1 B1 $&eb1 A2 $&ea2 B2 $&eb2 V"
    echo "cm_dev_mv = $&e_mv"
  end
end
.endc
.end
