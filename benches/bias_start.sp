* bias_start.sp  bias start-up on a supply ramp
* -----------------------------------------------------------------------------

.param vsup={vdd}
.param tramp=10u

* supply ramp and bench references
vdd   vdd   0    pwl(0 0 {tramp} {vsup})
vcm   vcm   0    0.9
iref  vdd   iref 10u
rref  vdd   iref 10meg

* block under test, own supply current through vbias
vbias vdd   vddb 0
xb    iref  vbn vbp vcasn vcasp vddb 0 bias

* gate loads: 2 pF on VBN, 1 pF on the others
xln1  vbn   0    sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xln2  vbn   0    sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xlp   vdd   vbp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xlcn  vcasn 0    sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xlcp  vdd   vcasp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* unit probes: cascoded sink and source into VCM, as in the amplifiers
xqn   qn    vbn   0     0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xqnc  qnd   vcasn qn    0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vqn   vcm   qnd   0
xqp   qp    vbp   vdd   vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xqpc  qpd   vcasp qp    vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vqp   qpd   vcm   0

.save v(vbn) v(vbp) v(vcasn) v(vcasp) v(qn) v(qp) v(vdd) i(vqn) i(vqp) i(vbias)

.control
set num_threads=1
tran 10n 40u

* final levels, last microsecond
foreach name vbn_f vbp_f vcasn_f vcasp_f in_f ip_f idd_f vdsn_f vsdp_f tlast
  let $name = 0
end
let tend  = 40u
let tfrom = 39u
meas tran vbn_f   avg v(vbn)   from=$&tfrom to=$&tend
meas tran vbp_f   avg v(vbp)   from=$&tfrom to=$&tend
meas tran vcasn_f avg v(vcasn) from=$&tfrom to=$&tend
meas tran vcasp_f avg v(vcasp) from=$&tfrom to=$&tend
meas tran in_f    avg i(vqn)   from=$&tfrom to=$&tend
meas tran ip_f    avg i(vqp)   from=$&tfrom to=$&tend
meas tran idd_f   avg i(vbias) from=$&tfrom to=$&tend
meas tran vdsn_f  avg v(qn)    from=$&tfrom to=$&tend
meas tran vsdp_f  avg v(qp)    from=$&tfrom to=$&tend

* start-up: last time any branch leaves its 5 % band
let bad = 1e9
let fail = 0
if in_f lt 1u
  let fail = 1
end
if ip_f lt 1u
  let fail = 1
end
if idd_f lt 1u
  let fail = 1
end
let en = abs(i(vqn) / in_f - 1)
let ep = abs(i(vqp) / ip_f - 1)
let ed = abs(i(vbias) / idd_f - 1)
let ework = (en + ep + abs(en - ep)) / 2
let ework = (ework + ed + abs(ework - ed)) / 2
meas tran tlast when ework=0.05 cross=last
let start = bad
if fail = 0
  if tlast gt 0
    let start = (tlast - 10u) / 1u
  end
end
if start lt 0
  let start = 0
end

let vbn_v   = bad
let vbp_v   = bad
let vcasn_v = bad
let vcasp_v = bad
let iunit_n = -bad
let iunit_p = -bad
let idd     = bad
let vdsn    = bad
let vsdp    = bad
if fail = 0
  let vbn_v   = vbn_f
  let vbp_v   = vbp_f
  let vcasn_v = vcasn_f
  let vcasp_v = vcasp_f
  let iunit_n = in_f / 1u
  let iunit_p = ip_f / 1u
  let idd     = idd_f / 1u
  let vdsn    = vdsn_f
  let vsdp    = vdd[length(vdd) - 1] - vsdp_f
end

echo "start_us = $&start"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcasn_v = $&vcasn_v"
echo "vcasp_v = $&vcasp_v"
echo "iunit_n_ua = $&iunit_n"
echo "iunit_p_ua = $&iunit_p"
echo "idd_ua = $&idd"
echo "vds_sink_v = $&vdsn"
echo "vsd_source_v = $&vsdp"
.endc
.end
