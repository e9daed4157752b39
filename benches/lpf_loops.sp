* lpf_loops: filter amplifier loop gains and filter response

* Loop gain by Middlebrook's double injection (voltage and current) at a
* break that keeps the operating point. Each break point is a 100 ohm gate
* resistor inside karcv_lpf: the testbench opens it with alter and puts a
* 0 V source across it, so DC is unchanged. The differential loop of each
* amplifier breaks at both input gates in antiphase, the CM loop at the
* gate of its CMFB sense device. Every DC path is closed by resistors, so
* no 1 Tohm helpers are needed.

* supplies and references
Vavdd avdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Ibd avdd ibd 10u
Ibf avdd ibf 10u

* demodulator as the filter's source, clock held high
Vsp sp 0 {vdd/2} ac 0.5
Vsn sn 0 {vdd/2} ac 0.5 180
Rsp sp dinp 100
Rsn sn dinn 100
Vlo lo 0 {vdd}
Vlb lob 0 0
Vbk blk 0 0
Vbb blkb 0 {vdd}
Xdemod avdd 0 ibd dinp dinn dop don lo lob karcv_demod
Xlpf avdd 0 ibf dop don outp outn vocm blk blkb karcv_lpf
Clp outp 0 5p
Cln outn 0 5p

* injection sources, idle until the control block turns one on
Vt1p xlpf.ga1p xlpf.a1p dc 0 ac 0
Vt1n xlpf.ga1n xlpf.a1n dc 0 ac 0
It1p 0 xlpf.ga1p dc 0 ac 0
It1n 0 xlpf.ga1n dc 0 ac 0
Vt2p xlpf.ga2p xlpf.a2p dc 0 ac 0
Vt2n xlpf.ga2n xlpf.a2n dc 0 ac 0
It2p 0 xlpf.ga2p dc 0 ac 0
It2n 0 xlpf.ga2n dc 0 ac 0
Vt1c xlpf.gc1 xlpf.cm1 dc 0 ac 0
It1c 0 xlpf.gc1 dc 0 ac 0
Vt2c xlpf.gc2 xlpf.cm2 dc 0 ac 0
It2c 0 xlpf.gc2 dc 0 ac 0

.control
set units = degrees
alter @r.xlpf.xrg1p.rbody[resistance] = 1e12
alter @r.xlpf.xrg1n.rbody[resistance] = 1e12
alter @r.xlpf.xrg2p.rbody[resistance] = 1e12
alter @r.xlpf.xrg2n.rbody[resistance] = 1e12
alter @r.xlpf.xrg1c.rbody[resistance] = 1e12
alter @r.xlpf.xrg2c.rbody[resistance] = 1e12

* operating point
op
let half = v(vocm)
let o1cm = (v(xlpf.o1p) + v(xlpf.o1n)) / 2
let o2cm = (v(outp) + v(outn)) / 2
let o1dm = v(xlpf.o1p) - v(xlpf.o1n)
let o2dm = v(outp) - v(outn)
let vg1 = (v(xlpf.a1p) + v(xlpf.a1n)) / 2
let vg2 = (v(xlpf.a2p) + v(xlpf.a2n)) / 2
let ctl1 = v(xlpf.ctrl1)
let ctl2 = v(xlpf.ctrl2)
let tail1 = v(xlpf.t1)
let dcm = (v(dop) + v(don)) / 2
echo "op vocm $&half V"
echo "op filter input common mode $&dcm V"
echo "op amp1 virtual ground $&vg1 V, output cm $&o1cm V, output dm $&o1dm V, cmfb control $&ctl1 V, tail $&tail1 V"
echo "op amp2 virtual ground $&vg2 V, output cm $&o2cm V, output dm $&o2dm V, cmfb control $&ctl2 V"
let op_ok = 1
if abs(o1cm - half) > 0.05
  let op_ok = 0
  echo "no figures: amp1 output cm is more than 50 mV from vocm"
end
if abs(o2cm - half) > 0.05
  let op_ok = 0
  echo "no figures: amp2 output cm is more than 50 mV from vocm"
end
if abs(o1dm) > 0.05
  let op_ok = 0
  echo "no figures: amp1 differential output is more than 50 mV from zero"
end
if abs(o2dm) > 0.05
  let op_ok = 0
  echo "no figures: amp2 differential output is more than 50 mV from zero"
end
if v(avdd) - tail1 < 0.2
  let op_ok = 0
  echo "no figures: amp1 tail source is out of saturation"
end

if op_ok = 1

* filter response, input taken at the filter's own pins
  ac dec 100 1k 10meg
  let hf = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let fr = real(frequency)
  set presp = $curplot
  ac lin 1 2750 2750
  let g = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let g0 = g
  set gdc = "$&g0"
  ac lin 1 2meg 2meg
  let g = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let g0 = g
  set g2m = "$&g0"

  let lpf_gain_dc = $gdc
  print lpf_gain_dc
  let target = $gdc / sqrt(2)
  let hf = {$presp}.hf
  let fr = {$presp}.fr
  let below = hf lt target
  let fbelow = vecmin(below * fr + (1 - below) * 1e20)
  if fbelow < 1e19
    let above = (hf ge target) * (fr lt fbelow)
    let fabove = vecmax(above * fr)
    let habove = mean((fr eq fabove) * hf) * length(hf)
    let hbelow = mean((fr eq fbelow) * hf) * length(hf)
    let slope = (ln(hbelow) - ln(habove)) / (ln(fbelow) - ln(fabove))
    let lpf_f3db_khz = exp(ln(fabove) + (ln(target) - ln(habove)) / slope) / 1000
    print lpf_f3db_khz
  else
    echo "no lpf_f3db_khz: response never fell 3 dB"
  end
  let lpf_atten_2meg_db = 20 * log10($gdc / $g2m)
  print lpf_atten_2meg_db

* loop gains, two runs per loop
  alter vsp acmag = 0
  alter vsn acmag = 0
  set pmd = 1000
  set pmc = 1000
  set ok_all = 1
  foreach loop 1 2
    alter vt{$loop}p acmag = 1
    alter vt{$loop}n acmag = 1
    alter vt{$loop}n acphase = 180
    ac dec 100 10k 200meg
    let vx = v(xlpf.ga{$loop}p) - v(xlpf.ga{$loop}n)
    let vy = v(xlpf.a{$loop}p) - v(xlpf.a{$loop}n)
    let tvolt = -vy / vx
    set pvolt = $curplot
    alter vt{$loop}p acmag = 0
    alter vt{$loop}n acmag = 0
    alter it{$loop}p acmag = 1
    alter it{$loop}n acmag = 1
    alter it{$loop}n acphase = 180
    ac dec 100 10k 200meg
    alter it{$loop}p acmag = 0
    alter it{$loop}n acmag = 0
    let iy = i(vt{$loop}n) - i(vt{$loop}p)
    let ix = iy + 2
    let tcur = -iy / ix
    let tvolt = {$pvolt}.tvolt
    let tloop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)
    let ff = real(frequency)
    let under = tmag lt 1
    let fc = vecmin(under * ff + (1 - under) * 1e20)
    if fc < 1e19
      let pm = 180 + mean((ff eq fc) * tph) * length(tph)
      let fcm = fc / 1e6
      echo "loop amp$loop differential crossover $&fcm MHz, margin $&pm deg"
      if pm < $pmd
        set pmd = "$&pm"
      end
    else
      set ok_all = 0
      echo "loop amp$loop differential gain never crossed 1"
    end
  end

  foreach loop 1 2
    alter vt{$loop}c acmag = 1
    ac dec 100 10k 200meg
    let tvolt = -v(xlpf.cm{$loop}) / v(xlpf.gc{$loop})
    set pvolt = $curplot
    alter vt{$loop}c acmag = 0
    alter it{$loop}c acmag = 1
    ac dec 100 10k 200meg
    alter it{$loop}c acmag = 0
    let iy = -i(vt{$loop}c)
    let ix = iy + 1
    let tcur = -iy / ix
    let tvolt = {$pvolt}.tvolt
    let tloop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)
    let ff = real(frequency)
    let under = tmag lt 1
    let fc = vecmin(under * ff + (1 - under) * 1e20)
    let t0 = 20 * log10(tmag[0])
    if fc < 1e19
      let pm = 180 + mean((ff eq fc) * tph) * length(tph)
      let fcm = fc / 1e6
      echo "loop amp$loop common-mode gain at 10 kHz $&t0 dB, crossover $&fcm MHz, margin $&pm deg"
      if pm < $pmc
        set pmc = "$&pm"
      end
    else
      set ok_all = 0
      echo "loop amp$loop common-mode gain never crossed 1"
    end
  end

  if $ok_all = 1
    let lpf_pm_deg = $pmd
    let lpf_cm_pm_deg = $pmc
    print lpf_pm_deg
    print lpf_cm_pm_deg
  end
end
.endc
.end
