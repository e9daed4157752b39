* Operating-point check of the DC closures (benches/include/dc_servo.inc).
* Included inside a deck's .control, after an op. The deck sets dc_servos to its servo
* instances, for example set dc_servos = ( xsv ), and dc_ok to 1 before the first op;
* it prints no figure unless dc_ok is still 1. Each instance prints inp/inn, the CMO output,
* the CA outputs and the CMFB control node, and clears dc_ok if the inputs are off vicm by
* more than 20 mV, the outputs off vocm by more than 50 mV, or the CMO output is within
* 0.5 V of a rail.
foreach dc_sv $dc_servos
  let dc_inp = v({$dc_sv}.op_inp)
  let dc_inn = v({$dc_sv}.op_inn)
  let dc_outp = v({$dc_sv}.op_outp)
  let dc_outn = v({$dc_sv}.op_outn)
  let dc_cmo = v({$dc_sv}.op_cmo)
  let dc_ctl = v({$dc_sv}.op_ctl)
  let dc_vicm = v({$dc_sv}.op_vicm)
  let dc_vocm = v({$dc_sv}.op_vocm)
  let dc_avdd = v({$dc_sv}.op_avdd)
  echo "op $dc_sv inp $&dc_inp V, inn $&dc_inn V, vicm $&dc_vicm V"
  echo "op $dc_sv outp $&dc_outp V, outn $&dc_outn V, vocm $&dc_vocm V"
  echo "op $dc_sv cmo $&dc_cmo V, CMFB ctl $&dc_ctl V"
  if max(abs(dc_inp - dc_vicm), abs(dc_inn - dc_vicm)) > 0.02
    echo "check $dc_sv inputs off vicm by more than 20 mV"
    set dc_ok = 0
  end
  if max(abs(dc_outp - dc_vocm), abs(dc_outn - dc_vocm)) > 0.05
    echo "check $dc_sv outputs off vocm by more than 50 mV"
    set dc_ok = 0
  end
  if (dc_cmo < 0.5) | (dc_cmo > dc_avdd - 0.5)
    echo "check $dc_sv CMO output within 0.5 V of a rail"
    set dc_ok = 0
  end
end
