* DC closures for the AC and noise decks, one instance for each charge amplifier
*
* The capacitors leave three DC loops open: the CMO output to each input through Cfb, each
* Ci, and the SC CMFB's control node. Each gets a 1 Tohm path. Junction leakage at 85 C and
* the off switches outweigh a bare 1 Tohm, so this file sets gmin to 1e-16 and drives these
* paths from DC-only servos, error sources that see the circuit through 1 Tohm and 1 F.
* - Cfb: 1 Tohm from the CMO output less the voltage that reset leaves on Cfb (vocm - vicm).
* - Ci: 1 Tohm from the CA output less the voltage that reset leaves on Ci (vocm - vicm),
*   with a gain of 1000 on the input common-mode error (inputs sensed through 1 Tohm and 1 F).
* - CMFB control node: 1 Tohm from vref plus a gain of 1000 on the output common-mode error
*   (outputs sensed through 1 Tohm and 1 F).
* A bench reaches inside karcv_ca only through its nets: ctl and vref are given as xca.ctl
* and xca.vref. The op_* nodes repeat the nets for the operating-point check, which
* benches/include/dc_servo_op.inc prints after each op.
.subckt karcv_dc_servo avdd inp inn outp outn cmo ctl vref vicm vocm
Ricmp inp icm 1T
Ricmn inn icm 1T
Cicm icm 0 1
Bcip cip 0 V=v(outn)-v(vocm)+v(vicm)-1e3*(v(icm)-v(vicm))
Rcip cip inp 1T
Bcin cin 0 V=v(outp)-v(vocm)+v(vicm)-1e3*(v(icm)-v(vicm))
Rcin cin inn 1T
Bfbp fbp 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbp fbp inp 1T
Bfbn fbn 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbn fbn inn 1T
Rocmp outp ocm 1T
Rocmn outn ocm 1T
Cocm ocm 0 1
Bctl ctl_drive 0 V=v(vref)+1e3*(v(ocm)-v(vocm))
Rctl ctl_drive ctl 1T
* read-outs for the operating-point check
Bop_inp op_inp 0 V=v(inp)
Bop_inn op_inn 0 V=v(inn)
Bop_outp op_outp 0 V=v(outp)
Bop_outn op_outn 0 V=v(outn)
Bop_cmo op_cmo 0 V=v(cmo)
Bop_ctl op_ctl 0 V=v(ctl)
Bop_vicm op_vicm 0 V=v(vicm)
Bop_vocm op_vocm 0 V=v(vocm)
Bop_avdd op_avdd 0 V=v(avdd)
.ends karcv_dc_servo

* Junction gmin (1e-12 S a junction) would outweigh the 1 Tohm closures.
.option gmin=1e-16
