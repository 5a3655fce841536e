* model block: sense amplifier offset, bisection on the split, on bitlines of C_BL
* As the offset bench, with the bitline load taken from the column block. mm = 0 gives the
* systematic offset of the drawn devices; mm = 1 is one mismatch sample at the run's seed.
.param mc_mm_switch={mm}

Vdd vdd 0 {vdd}

Vdbl vdd bl_set dc 0
Vdbln vdd bln_set dc 0

* bench switches: closed until 0.25 ns
Vclosed closed 0 pwl(0 1 0.2n 1 0.25n 0)
Sbl bl_set bl closed 0 setter
Sbln bln_set bln closed 0 setter
.model setter sw vt=0.5 vh=0.1 ron=10 roff=1e12

Vload vload 0 {vdd}
Cbl bl 0 {c_bl}
Cbln bln 0 {c_bl}
Xpre bl bln vload vload precharge
Xwd bl bln 0 0 vload 0 write_driver

Vsae sae 0 pulse(0 {vdd} 0.3n 50p 50p 1.2n 10n)
Xsa bl bln sae q vdd 0 sense_amp
Cq q 0 10f
.control
* decide(split): 1 if Q ends high. Bracket at +-500 mV, then 13 halvings (0.05 mV).
let lo = -0.5
let hi = 0.5
let ok = 1
let k = 0
while k < 15
  if k = 0
    let s = hi
  else
    if k = 1
      let s = lo
    else
      let s = (lo + hi)/2
    end
  end
  if s gt 0
    alter vdbl dc = 0
    alter vdbln dc = s
  else
    alter vdbl dc = -s
    alter vdbln dc = 0
  end
  tran 5p 1.6n
  let qend = v(q)[length(v(q)) - 1]
  let vdv = v(vdd)[0]
  let dec = qend gt vdv/2
  set decs = "$&dec"
  destroy all
  if k = 0
    if $decs = 0
      let ok = 0
    end
  else
    if k = 1
      if $decs = 1
        let ok = 0
      end
    else
      if $decs = 1
        let hi = s
      else
        let lo = s
      end
    end
  end
  let k = k + 1
end
if ok = 1
  let offset_mv = 1000*(lo + hi)/2
else
  * not bracketed by +-500 mV: print a figure far outside every limit
  let offset_mv = 999
end
echo "offset_mv = $&offset_mv"
echo "offset_bracketed = $&ok"
.endc
.end
