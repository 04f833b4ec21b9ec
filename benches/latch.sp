* =====================================================================
* latch.sp : aperture, settling, current and input load of latches
* =====================================================================
*
* Each fine latch sees a ring rail pair through the ring's own buffer,
* loaded by one more latch (the other bank's, transparent), with the ring
* toggling every 9 states (150 ps at ff, 240 ps at tt, 300 ps at 1.08 V)
* before the decisive edge. Each jlatch sees a TSPC-like output stage.
* The gate falls through an inverter chain into a full bank load (9
* latches, 8 jlatches, wire). A bisection on each data edge finds the
* aperture: the data crossing, relative to the gate's half-supply fall,
* at the boundary between capture and miss. The rail pair's crossing is
* its zero difference, where the ring bench places a state change; a
* jlatch input crosses half supply. Every figure comes from transients.

.param tr=30p tg0=3n
.param h={vdd > 1.3 ? 150p : (vdd > 1.15 ? 240p : 300p)}
.param t_lr=3n t_lf=3n t_jr=3n t_jf=3n
.param tc=0.8n tc2=1.6n tpd=1n

vdda vdda 0 {vdd}
vgnd vss 0 0
vhalf vh 0 {vdd/2}
v90 v90 0 {0.9*vdd}
vhh hh 0 {h}

* gate: source, 50 ohm and three inverters, the last one as in gdrv
vgs gs 0 pwl(0 0 {tg0} 0 {tg0+tr} {vdd})
rgs gs g0 50
xg1p g1 g0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xg1n g1 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xg2p g2 g1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xg2n g2 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xg3p g g2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xg3n g g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xcg g vss cparasitic C=5f

* fine latch, decisive rising edge after four ring edges
vpr ipr 0 pwl(0 0 {t_lr-4*h} 0 {t_lr-4*h+tr} {vdd} {t_lr-3*h} {vdd} {t_lr-3*h+tr} 0
+ {t_lr-2*h} 0 {t_lr-2*h+tr} {vdd} {t_lr-h} {vdd} {t_lr-h+tr} 0 {t_lr} 0 {t_lr+tr} {vdd})
vnr inr 0 pwl(0 {vdd} {t_lr-4*h} {vdd} {t_lr-4*h+tr} 0 {t_lr-3*h} 0 {t_lr-3*h+tr} {vdd}
+ {t_lr-2*h} {vdd} {t_lr-2*h+tr} 0 {t_lr-h} 0 {t_lr-h+tr} {vdd} {t_lr} {vdd} {t_lr+tr} 0)
rpr ipr bpr 50
rnr inr bnr 50
xbr bpr bnr dpr dnr vss vss vdda vss vdda vdda vss dbuf
xlr dpr dnr g qlr vss vdda vss latch
xlrl dpr dnr vdda qlrl vss vdda vss latch

* fine latch, decisive falling edge
vpf ipf 0 pwl(0 {vdd} {t_lf-4*h} {vdd} {t_lf-4*h+tr} 0 {t_lf-3*h} 0 {t_lf-3*h+tr} {vdd}
+ {t_lf-2*h} {vdd} {t_lf-2*h+tr} 0 {t_lf-h} 0 {t_lf-h+tr} {vdd} {t_lf} {vdd} {t_lf+tr} 0)
vnf inf 0 pwl(0 0 {t_lf-4*h} 0 {t_lf-4*h+tr} {vdd} {t_lf-3*h} {vdd} {t_lf-3*h+tr} 0
+ {t_lf-2*h} 0 {t_lf-2*h+tr} {vdd} {t_lf-h} {vdd} {t_lf-h+tr} 0 {t_lf} 0 {t_lf+tr} {vdd})
rpf ipf bpf 50
rnf inf bnf 50
xbf bpf bnf dpf dnf vss vss vdda vss vdda vdda vss dbuf
xlf dpf dnf g qlf vss vdda vss latch
xlfl dpf dnf vdda qlfl vss vdda vss latch

* ring toggling, then settled high four edges before the gate falls
vpt ipt 0 pwl(0 0 {tg0-8*h} 0 {tg0-8*h+tr} {vdd} {tg0-7*h} {vdd} {tg0-7*h+tr} 0
+ {tg0-6*h} 0 {tg0-6*h+tr} {vdd} {tg0-5*h} {vdd} {tg0-5*h+tr} 0 {tg0-4*h} 0 {tg0-4*h+tr} {vdd})
vnt int 0 pwl(0 {vdd} {tg0-8*h} {vdd} {tg0-8*h+tr} 0 {tg0-7*h} 0 {tg0-7*h+tr} {vdd}
+ {tg0-6*h} {vdd} {tg0-6*h+tr} 0 {tg0-5*h} 0 {tg0-5*h+tr} {vdd} {tg0-4*h} {vdd} {tg0-4*h+tr} 0)
rpt ipt bpt 50
rnt int bnt 50
xbt bpt bnt dpt dnt vss vss vdda vss vdda vdda vss dbuf
xlt dpt dnt g qlt vss vdda vss latch
xltl dpt dnt vdda qltl vss vdda vss latch

* Johnson bits: source, 50 ohm, two inverters as a TSPC output stage
vjr ijr 0 pwl(0 0 {t_jr} 0 {t_jr+tr} {vdd})
rjr ijr ajr 50
xjr1p bjr ajr vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xjr1n bjr ajr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xjr2p djr bjr vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xjr2n djr bjr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xcjr djr vss cparasitic C=3f
xjr djr g qjr vss vdda vss jlatch
xjrl djr vdda qjrl vss vdda vss jlatch
vjf ijf 0 pwl(0 {vdd} {t_jf} {vdd} {t_jf+tr} 0)
rjf ijf ajf 50
xjf1p bjf ajf vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xjf1n bjf ajf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xjf2p djf bjf vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xjf2n djf bjf vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xcjf djf vss cparasitic C=3f
xjf djf g qjf vss vdda vss jlatch
xjfl djf vdda qjfl vss vdda vss jlatch

* the rest of the bank on the gate: 6 latches, 6 jlatches
xgl1 vdda vss g qg1 vss vdda vss latch
xgl2 vss vdda g qg2 vss vdda vss latch
xgl3 vdda vss g qg3 vss vdda vss latch
xgl4 vss vdda g qg4 vss vdda vss latch
xgl5 vdda vss g qg5 vss vdda vss latch
xgl6 vss vdda g qg6 vss vdda vss latch
xgj1 vdda g qh1 vss vdda vss jlatch
xgj2 vss g qh2 vss vdda vss jlatch
xgj3 vdda g qh3 vss vdda vss jlatch
xgj4 vss g qh4 vss vdda vss jlatch
xgj5 vdda g qh5 vss vdda vss jlatch
xgj6 vss g qh6 vss vdda vss jlatch

* input charge and supply current, ideal rail pair, gate high or low
vsc1 vc1 0 {vdd}
vsc0 vc0 0 {vdd}
vcp1 cp1 0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {tc2} {vdd} {tc2+tr} 0)
vcn1 cn1 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {tc2} 0 {tc2+tr} {vdd})
vcp0 cp0 0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {tc2} {vdd} {tc2+tr} 0)
vcn0 cn0 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {tc2} 0 {tc2+tr} {vdd})
xlc1 cp1 cn1 vc1 qc1 vss vc1 vss latch
xlc0 cp0 cn0 vss qc0 vss vc0 vss latch
vsj vcj 0 {vdd}
vcj1 cj1 0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {tc2} {vdd} {tc2+tr} 0)
xjc cj1 vcj qjc vss vcj vss jlatch

* power-down after a wake: both rail states, the gate driven low
vspl vpl 0 {vdd}
vspj vpj 0 {vdd}
vpd pdn 0 pwl(0 0 {tpd} 0 {tpd+tr} {vdd})
vgp gp 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tr} 0)
xlp1 vpl vss gp qp1 pdn vpl vss latch
xlp0 vss vpl gp qp0 pdn vpl vss latch
xjp1 vpj gp qj1 pdn vpj vss jlatch
xjp0 vss gp qj0 pdn vpj vss jlatch

.control
* bisection on the four decisive edges, one transient a step
let nstep = 14
let lo = unitvec(4)*2.6e-9
let hi = unitvec(4)*3.4e-9
let ncap = unitvec(4)*0
let nmiss = unitvec(4)*0
let k = 0
while k < nstep
  let mid = 0.5*(lo + hi)
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  alterparam t_lr = $&m0
  alterparam t_lf = $&m1
  alterparam t_jr = $&m2
  alterparam t_jf = $&m3
  reset
  tran 5p 4.2n
  meas tran vhv find v(vh) at=1n
  meas tran q0 find v(qlr) at=4.1n
  meas tran q1 find v(qlf) at=4.1n
  meas tran q2 find v(qjr) at=4.1n
  meas tran q3 find v(qjf) at=4.1n
  let cap = unitvec(4)*0
  let cap[0] = q0 gt vhv
  let cap[1] = q1 lt vhv
  let cap[2] = q2 gt vhv
  let cap[3] = q3 lt vhv
  let i = 0
  while i < 4
    if cap[i] > 0.5
      let lo[i] = mid[i]
      let ncap[i] = ncap[i] + 1
    else
      let hi[i] = mid[i]
      let nmiss[i] = nmiss[i] + 1
    end
    let i = i + 1
  end
  let k = k + 1
end

* crossings in the last run, moved to the bisection's boundary
meas tran tgf when v(g)=v(vh) fall=1
meas tran x0 when v(dpr)=v(dnr) rise=1 td=$&m0
meas tran x1 when v(dpf)=v(dnf) fall=1 td=$&m1
meas tran x2 when v(djr)=v(vh) rise=1 td=$&m2
meas tran x3 when v(djf)=v(vh) fall=1 td=$&m3
let edge = 0.5*(lo + hi) - mid
let ap_rise = (x0 - tgf + edge[0])*1e12
let ap_fall = (x1 - tgf + edge[1])*1e12
let jap_rise = (x2 - tgf + edge[2])*1e12 - ap_rise
let jap_fall = (x3 - tgf + edge[3])*1e12 - ap_fall
let ap_diff = ap_rise - ap_fall
let jap = jap_rise
if abs(jap_fall) > abs(jap_rise)
  let jap = jap_fall
end
let bracket = 1
let i = 0
while i < 4
  if ncap[i] < 0.5
    let bracket = 0
  end
  if nmiss[i] < 0.5
    let bracket = 0
  end
  let i = i + 1
end

* settling, tracking and currents from the same run
meas tran tq when v(qlt)=v(v90) rise=1
let tq_ns = (tq - tgf)*1e9
meas tran hv find v(hh) at=0
let ts = 3e-9 - 7*hv + 20e-12
meas tran ya find v(xlt.y) at=$&ts
let ts = ts + hv
meas tran yb find v(xlt.y) at=$&ts
let ts = ts + hv
meas tran yc find v(xlt.y) at=$&ts
let ts = ts + hv
meas tran yd find v(xlt.y) at=$&ts
let ts = ts + hv
meas tran ye find v(xlt.y) at=$&ts
let track = (min(yb, yd) - max(max(ya, yc), ye))/vhv/2
meas tran is0 avg i(vsc1) from=0.3n to=0.75n
meas tran is1 avg i(vsc1) from=1.35n to=1.58n
let i_static_ua = -0.5*(is0 + is1)*1e6
meas tran js0 avg i(vsj) from=0.3n to=0.75n
meas tran js1 avg i(vsj) from=1.35n to=1.58n
let ji_static_ua = -0.5*(js0 + js1)*1e6
meas tran ip avg i(vspl) from=3.2n to=4.2n
let i_pd_na = -0.5*ip*1e9
meas tran jp avg i(vspj) from=3.2n to=4.2n
let ji_pd_na = -0.5*jp*1e9
meas tran qp1 find v(qp1) at=4.1n
meas tran qp0 find v(qp0) at=4.1n
let q_pd_v = max(qp1, qp0)

* input charge of dp over each edge and 60 ps after it
meas tran c1r integ i(vcp1) from=0.8n to=0.89n
meas tran c1f integ i(vcp1) from=1.6n to=1.69n
meas tran c0r integ i(vcp0) from=0.8n to=0.89n
meas tran c0f integ i(vcp0) from=1.6n to=1.69n
let cin_open = 0.5*(abs(c1r) + abs(c1f))/(2*vhv)
let cin_held = 0.5*(abs(c0r) + abs(c0f))/(2*vhv)
let cin_delta_af = (cin_open - cin_held)*1e18
let cin_af = cin_open*1e18

echo "ap_bracket = $&bracket"
echo "ap_rise_ps = $&ap_rise"
echo "ap_fall_ps = $&ap_fall"
echo "ap_diff_ps = $&ap_diff"
echo "jap_rise_ps = $&jap_rise"
echo "jap_fall_ps = $&jap_fall"
echo "jap_ps = $&jap"
echo "tq_ns = $&tq_ns"
echo "track_frac = $&track"
echo "i_static_ua = $&i_static_ua"
echo "ji_static_ua = $&ji_static_ua"
echo "i_pd_na = $&i_pd_na"
echo "ji_pd_na = $&ji_pd_na"
echo "q_pd_v = $&q_pd_v"
echo "cin_af = $&cin_af"
echo "cin_delta_af = $&cin_delta_af"
.endc
.end
