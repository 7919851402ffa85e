* ----------------------------------------------------------------------------------------------
* mul_top.spice: analog top of the weight multiplier
* ----------------------------------------------------------------------------------------------
* Polarity: sump, where outp's feedback leg lands, goes to the op-amp's vim and sumn to vip, so each
* side is an inverting summer. At s = 0 the sign selector crosses (inn drives ladder P), which gives
*   outp - outn = +(m/256) (inp - inn)
* and at s = 1 it is straight and the product is negative. mul_top_split brings out both loops
* apart, so that the stability bench can probe each: the op-amp outputs (oap, oan) apart from the
* feedback and the load, and the CM sense divider's midpoint (vcms) apart from the CMFB pair's
* gate (vcmg). mul_top joins each pair.

.subckt mul_top_split inp inn outp outn oap oan vcms vcmg vcm dump ibias en s m7 m6 m5 m4 m3 m2
+ m1 m0 vdd vdd_logic vss
* level-shifting drivers: 1.2 V logic in, 0/vdd complementary out
xdrv_s  s  sgn sgnb vdd vdd_logic vss mul_drv
xdrv_7  m7 b7  bb7  vdd vdd_logic vss mul_drv
xdrv_6  m6 b6  bb6  vdd vdd_logic vss mul_drv
xdrv_5  m5 b5  bb5  vdd vdd_logic vss mul_drv
xdrv_4  m4 b4  bb4  vdd vdd_logic vss mul_drv
xdrv_3  m3 b3  bb3  vdd vdd_logic vss mul_drv
xdrv_2  m2 b2  bb2  vdd vdd_logic vss mul_drv
xdrv_1  m1 b1  bb1  vdd vdd_logic vss mul_drv
xdrv_0  m0 b0  bb0  vdd vdd_logic vss mul_drv
* enable driver: en3 is held low while vdd_logic is absent (R7)
xdrv_en en en3 en3b vdd vdd_logic vss mul_drv_en
* sign selector, both corrected ladders, feedback legs and Cf
xcore inp inn sgn sgnb b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ sump sumn outp outn dump vdd vss mul_core
* summer: sumn -> vip, sump -> vim (R4); clamps its outputs to dump in sleep (R6)
xota sumn sump oap oan vcm vcms vcmg dump ibn en3 en3b vdd vss mul_ota
* mirror bias from the bench's 10 uA, output branch cut in sleep (R8)
xbias ibias ibn en3 en3b vdd vss mul_bias
* Estimated wire loads between the blocks (metal 2 at about 0.1 fF/um plus vias):
* driver outputs to the core, about 150 um each for b/bb (the drivers sit in a row beside the
* ladders) and 250 um for sgn/sgnb (the sign selector sits at the input end)
cw_b7 b7 vss 15f
cw_b6 b6 vss 15f
cw_b5 b5 vss 15f
cw_b4 b4 vss 15f
cw_b3 b3 vss 15f
cw_b2 b2 vss 15f
cw_b1 b1 vss 15f
cw_b0 b0 vss 15f
cw_bb7 bb7 vss 15f
cw_bb6 bb6 vss 15f
cw_bb5 bb5 vss 15f
cw_bb4 bb4 vss 15f
cw_bb3 bb3 vss 15f
cw_bb2 bb2 vss 15f
cw_bb1 bb1 vss 15f
cw_bb0 bb0 vss 15f
cw_sgn sgn vss 25f
cw_sgnb sgnb vss 25f
* en3/en3b run to the op-amp and the bias, about 300 um each
cw_en3 en3 vss 30f
cw_en3b en3b vss 30f
* ibn runs 100 um from the bias to the op-amp
cw_ibn ibn vss 10f
* op-amp outputs to the core's feedback legs and the output pins, about 100 um each
cw_oap oap vss 10f
cw_oan oan vss 10f
.ends mul_top_split

.subckt mul_top inp inn outp outn vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd vdd_logic vss
xsplit inp inn outp outn outp outn vcms vcms vcm dump ibias en s m7 m6 m5 m4 m3 m2 m1 m0 vdd
+ vdd_logic vss mul_top_split
.ends mul_top
