Signalgain loop stability

.include $ROOT/cells/signalgain_analog.spice
.csparam vsupply={vdd}

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* balanced source, 100 ohm per side
Vip ip 0 0.9
Vin in 0 0.9
Rsp ip inp 100
Rsn in inn 100

* device and ADC load, in VCTRL mode with the gain loop off
X1 vdd 0 inp inn vctrl outp outn ib en fast 0 0 high low
+ 0 0 0 0 0 0 0 0 signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

* Inject across the integrator input branches and across the common-mode break resistor.
* A floating current source across a resistive branch is the Norton form of a voltage
* source in series with it, so the loops are broken with no change to the circuit.
Ibp outp x1.xdcoc.ap dc 0 ac 0
Ibn outn x1.xdcoc.an dc 0 ac 0
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0
Ibc x1.xdcoc.cm x1.xdcoc.cmg dc 0 ac 0
Izc 0 x1.xdcoc.cm dc 0 ac 0

.control
set num_threads=1
save outp outn x1.xdcoc.ap x1.xdcoc.an x1.xdcoc.cm x1.xdcoc.cmg
let pi = 3.141592653589793
set cmfbpm = 1000
set cmfbugf = 0
set cmfbok = 1

foreach fast 0 1
  if $fast = 1
    set mode = fast
    alter Vfast dc = $&vsupply
    set idc = 1u
  else
    set mode = slow
    set idc = 20n
  end

  * measure the branch resistances from two operating points
  alter Ibp dc = $idc
  alter Ibn dc = $idc
  alter Ibc dc = 100u
  op
  let dropp = v(x1.xdcoc.ap) - v(outp)
  let dropn = v(x1.xdcoc.an) - v(outn)
  let dropc = v(x1.xdcoc.cmg) - v(x1.xdcoc.cm)
  set dropp = "$&dropp"
  set dropn = "$&dropn"
  set dropc = "$&dropc"
  alter Ibp dc = -$idc
  alter Ibn dc = -$idc
  alter Ibc dc = -100u
  op
  let rp = ($dropp - (v(x1.xdcoc.ap) - v(outp))) / (2 * $idc)
  let rn = ($dropn - (v(x1.xdcoc.an) - v(outn))) / (2 * $idc)
  let rc = ($dropc - (v(x1.xdcoc.cmg) - v(x1.xdcoc.cm))) / 200u
  echo "$mode branches $&rp $&rn $&rc ohm"
  set rp = "$&rp"
  set rn = "$&rn"
  set rc = "$&rc"
  alter Ibp dc = 0
  alter Ibn dc = 0
  alter Ibc dc = 0

  * inject voltage into the offset loop
  alter Ibp acmag = 1
  alter Ibn acmag = -1
  ac dec 40 10m 1g
  set pvolt = $curplot
  alter Ibp acmag = 0
  alter Ibn acmag = 0

  * inject current into the offset loop
  alter Izp acmag = 1
  alter Izn acmag = -1
  ac dec 40 10m 1g
  set pcur = $curplot
  alter Izp acmag = 0
  alter Izn acmag = 0

  * inject voltage, then current, into the common-mode loop
  alter Ibc acmag = 1
  ac dec 40 10m 1g
  set cvolt = $curplot
  alter Ibc acmag = 0
  alter Izc acmag = 1
  ac dec 40 10m 1g
  set ccur = $curplot
  alter Izc acmag = 0

  * Combine the injections by the Tian method on the differential half circuit. The
  * current ratio Ti = (1 - f) / f is folded into T = (Tv Ti - 1) / (Tv + Ti + 2)
  * because f, the share taken by the forward side, is zero into a gate at DC.
  let vz = ($rp + $rn) / 2
  let vret = ({$pvolt}.v(outp) - {$pvolt}.v(outn)) / 2
  let tv = -vret / (vret + vz)
  let fwdp = ({$pcur}.v(outp) - {$pcur}.v(x1.xdcoc.ap)) / $rp
  let fwdn = ({$pcur}.v(outn) - {$pcur}.v(x1.xdcoc.an)) / $rn
  let fwd = (fwdp - fwdn) / 2
  let tdm = (tv * (1 - fwd) - fwd) / (tv * fwd + 1 + fwd)

  * combine the common-mode injections
  let cret = {$cvolt}.v(x1.xdcoc.cm)
  let tvc = -cret / (cret + $rc)
  let cfwd = ({$ccur}.v(x1.xdcoc.cm) - {$ccur}.v(x1.xdcoc.cmg)) / $rc
  let tcm = (tvc * (1 - cfwd) - cfwd) / (tvc * cfwd + 1 + cfwd)

  * find each crossover and its margin
  let dmdb = db(tdm)
  let dmph = 180 / pi * cph(tdm)
  let cmdb = db(tcm)
  let cmph = 180 / pi * cph(tcm)
  settype notype dmdb dmph cmdb cmph
  let dmsign = real(tdm[0])
  let cmsign = real(tcm[0])
  * Preset the crossovers, so a measure that finds none leaves zero.
  let dmugf = 0
  let dmcross = 0
  let cmugf = 0
  let cmcross = 0
  meas ac dmugf when dmdb=0 fall=last
  meas ac dmcross find dmph when dmdb=0 fall=last
  meas ac cmugf when cmdb=0 fall=last
  meas ac cmcross find cmph when cmdb=0 fall=last
  let dmpm = 180 + dmcross
  let cmpm = 180 + cmcross
  let dmkhz = dmugf / 1k
  let dmlow = dmdb[0]
  let cmlow = cmdb[0]
  echo "$mode offset loop $&dmlow dB at 10 mHz, crossover $&dmkhz kHz, margin $&dmpm deg"
  echo "$mode common-mode loop $&cmlow dB at 10 mHz, crossover $&cmugf Hz, margin $&cmpm deg"

  * Print no margin for a loop with no crossover or with positive feedback at low frequency.
  if dmugf <= 0
    echo "error: $mode offset loop has no crossover"
  else
    if dmsign > 0
      if $fast = 1
        echo "fast_pm_deg = $&dmpm"
        echo "fast_ugf_khz = $&dmkhz"
      else
        echo "loop_pm_deg = $&dmpm"
        echo "loop_ugf_khz = $&dmkhz"
      end
    else
      echo "error: $mode offset loop is positive feedback at low frequency"
    end
  end
  if cmugf <= 0
    echo "error: $mode common-mode loop has no crossover"
    set cmfbok = 0
  else
    if cmsign > 0
      if cmpm < $cmfbpm
        set cmfbpm = "$&cmpm"
        let cmmhz = cmugf / 1meg
        set cmfbugf = "$&cmmhz"
      end
    else
      echo "error: $mode common-mode loop is positive feedback at low frequency"
      set cmfbok = 0
    end
  end
end

* report the common-mode loop in its worse mode
if $cmfbok = 1
  echo "cmfb_pm_deg = $cmfbpm"
  echo "cmfb_ugf_mhz = $cmfbugf"
end
.endc

.end
