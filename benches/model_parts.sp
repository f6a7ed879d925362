* ROTAZ model: OTA and leaf cells
* A template: rotaz.model_bench fills the marked fields and runs it in $SIGNOFF_DIR. The OTA and bias are the
* cells that signoff supplies (extracted once drawn); the switches and the trim bank from their cells.
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param vcm_v=0.9 vref_v=0.4 vicm=@VICM@
.options sparse

* ============ the OTA's input charge per volt of its output (q) =======================================
* The OTA alone as in amplify (AZ low), its inverting input pinned at the auto-zero level of X and its output
* moved by a source: the current into the input pin over j 2 pi f v(OUT) is the capacitance that X sees to OUT
* through the OTA. Above the corner of the held bias node VBNF it includes the charge that the input pair's
* gates take as the tail follows VBNF, which OUT drags through its coupling to VBNF.
vddq vddq 0 {vdd}
rddq vddq vdda_q 0.5
xbiasq vdda_q 0 vdda_q vbn_q rotaz_bias
cwvbnq vbn_q 0 20f
vcmq cmq 0 {vcm_v}
rcmq cmq vcm_q 1k
xotaq vdda_q 0 vcm_q x_q out_q vbn_q vdda_q 0 rotaz_ota
vxq x_q 0 dc {vcm_v} ac 0
voq out_q 0 dc {vcm_v} ac 1

* ============ OTA open loop (o): its input offset at each output level ================================
* INP = VCM through 1 kOhm; OUT is set to the level vlev by a very slow feedback to INN (1 GOhm into 1 F).
vddo vddo 0 {vdd}
rddo vddo vdda_o 0.5
xbiaso vdda_o 0 vdda_o vbn_o rotaz_bias
cwvbno vbn_o 0 20f
vino ino 0 dc {vcm_v}
rino ino inp_o 1k
xotao vdda_o 0 inp_o inn_o out_o vbn_o vdda_o 0 rotaz_ota
xclo out_o 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
vlev lev 0 0.9
bdc fb_o 0 v = {vcm_v} + v(out_o) - v(lev)
rdc fb_o inn_o 1G
cdc inn_o 0 1

* ============ trim bank (t): its capacitance from X to Z at each code =================================
* X pinned (AC ground), Z moved; the current into X's source over j 2 pi f is the bank's X-to-Z capacitance.
vddt vddt 0 {vdd}
rddt vddt vdda_t 0.5
vxt x_t 0 dc {vcm_v} ac 0
vzt z_t 0 dc {vref_v} ac 1
vreft vref_t 0 dc {vref_v}
vt0t t0_t 0 0
vt1t t1_t 0 0
vt2t t2_t 0 0
vt3t t3_t 0 0
vt4t t4_t 0 0
xtrimt x_t z_t vref_t t0_t t1_t t2_t t3_t t4_t 0 vdda_t 0 rotaz_trim
rdyt xtrimt.y vref_t 1G noisy=0

* ============ the input switches' on-resistance (s): six units, as on each input, at the input common mode ======
vdds vdds 0 {vdd}
rdds vdds vdda_s 0.5
vsa sa 0 dc {vicm}
xsw0 sa sb vdda_s vdda_s 0 rotaz_tg
xsw1 sa sb vdda_s vdda_s 0 rotaz_tg
xsw2 sa sb vdda_s vdda_s 0 rotaz_tg
xsw3 sa sb vdda_s vdda_s 0 rotaz_tg
xsw4 sa sb vdda_s vdda_s 0 rotaz_tg
xsw5 sa sb vdda_s vdda_s 0 rotaz_tg
isb sb 0 dc 1u

* ============ MIM units as drawn: the sampling and feedback unit, the OTA's Cc and Cc_AZ units ==========
@MIMS@


.control
set num_threads=1
op
let ron = (v(sa) - v(sb)) / 1e-6
echo "blk_r_on_in_ohm = $&ron"
@MIMLINES@

* ---- trim bank: X-to-Z capacitance at each code
@BANKLINES@

* ---- OTA input charge per volt of output (q), pinned at the auto-zero level of X (from the other block deck)
alter vxq dc = @XAZ@
alter voq dc = @XAZ@
ac lin 1 @FQHI@ @FQHI@
let cq = imag(i(vxq)) / (2 * pi * frequency)
echo "blk_cxo_hi_f = $&cq"
ac lin 1 @FQLO@ @FQLO@
let cq = imag(i(vxq)) / (2 * pi * frequency)
echo "blk_cxo_lo_f = $&cq"
ac lin 1 @FQDC@ @FQDC@
let cq = imag(i(vxq)) / (2 * pi * frequency)
echo "blk_cxo_dc_f = $&cq"

* ---- OTA open loop: input offset (INP - INN) at each output level
@LEVELLINES@

rusage everything
.endc
.end
