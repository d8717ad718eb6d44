* Preamplifier OTA: folded-cascode first stage, PMOS second stage, CMFB on the folding sinks
* The CMFB sense divider sits in the CSA network, so the loop bench can break both loops at the outputs.

.subckt ota inp inn outp outn vcm cm cc ibias vdd vss

* bias from the 10 uA reference
xmnb ibias ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u          ; 10 uA unit finger
xmnb2 vbp ibias vss vss sg13_lv_nmos w=12.5u l=1u ng=5 as=2.75p ad=2.75p ps=17.2u pd=17.2u           ; 50 uA
xmpb vbp vbp vdd vdd sg13_lv_pmos w=45u l=0.5u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u            ; gm/ID near 14 for every PMOS source
xmpn vbnu vbp vdd vdd sg13_lv_pmos w=45u l=0.5u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u          ; 50 uA
xmpnc vbn vbpc vbnu vdd sg13_lv_pmos w=45u l=0.5u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u         ; cascode gives it the folding sources' drain voltage
xmnnc vbn vbnc nvb vss sg13_lv_nmos w=22u l=1u ng=2 as=7.48p ad=4.18p ps=45.36u pd=22.76u          ; cascode replica holds nvb at the folding level
xmnn nvb vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                 ; sinks' density, L of 2 um for output resistance
xmpcb vbnc vbp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u          ; 20 uA
xmncb vbnc vbnc ncb vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u            ; cascode's density
xrcb ncb vss vss rppd w=0.5u l=34u b=0                                                               ; 0.35 V puts the folding nodes near 0.33 V
xrpb vdd vbpr vss rppd w=0.5u l=19u b=0                                                              ; 0.2 V for the folding sources
xmppb vbpc vbpc vbpr vdd sg13_lv_pmos w=18u l=0.3u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u        ; PMOS cascode's density
xmnpb vbpc ibias vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u             ; 20 uA
xmpk vpark vpark vdd vdd sg13_lv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u        ; second stage's density, so vpark is the quiescent level of x
xmnk vpark ibias vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u             ; 20 uA

* input pair and tail
xmpt tail vbp vdd vdd sg13_lv_pmos w=720u l=0.5u ng=48 as=141.3p ad=136.8p ps=768.8u pd=738.2u       ; 0.8 mA
xmp1 f1 inp tail vdd sg13_lv_pmos w=1080u l=0.5u ng=54 as=211.2p ad=205.2p ps=1141u pd=1101u         ; gm near 8 mS in weak inversion, gate near 3.7 pF
xmp2 f2 inn tail vdd sg13_lv_pmos w=1080u l=0.5u ng=54 as=211.2p ad=205.2p ps=1141u pd=1101u

* folding sinks, fixed part and CMFB part
* The CMFB part changes its current when the output common mode steps between reset and
* amplifying, and the mismatch of that change reaches the input as an offset step. Its devices
* are long and wide for matching.
xmn1 f1 vbn vss vss sg13_lv_nmos w=78u l=2u ng=8 as=17.7p ad=14.8p ps=101.6u pd=81.04u              ; 0.4 mA
xmn2 f2 vbn vss vss sg13_lv_nmos w=78u l=2u ng=8 as=17.7p ad=14.8p ps=101.6u pd=81.04u
xmn3 f1 vcmfb vss vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u             ; 0.2 mA, twice the CMFB diode
xmn4 f2 vcmfb vss vss sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* cascodes around the first-stage outputs
xmnc1 x1 vbnc f1 vss sg13_lv_nmos w=90u l=1u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u             ; 0.2 mA at gm/ID 14
xmnc2 x2 vbnc f2 vss sg13_lv_nmos w=90u l=1u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
xmpc1 x1 vbpc u1 vdd sg13_lv_pmos w=180u l=0.3u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
xmpc2 x2 vbpc u2 vdd sg13_lv_pmos w=180u l=0.3u ng=12 as=38.7p ad=34.2p ps=215.2u pd=184.6u
* Each folding source is two halves, one gated by each first-stage output. For a difference
* their currents cancel, so the outputs keep their high resistance, while for the common mode
* they act as a diode and hold x1 and x2 one gate-source voltage under vdd.
xmpf1a u1 x1 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u           ; 0.2 mA folding current, second stage's density
xmpf1b u1 x2 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
xmpf2a u2 x1 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
xmpf2b u2 x2 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* second stage
xm5 outp x1 vdd vdd sg13_lv_pmos w=300u l=0.5u ng=20 as=61.5p ad=57p ps=338.2u pd=307.6u               ; 0.5 mA, gm 6 mS, gm/ID near 12
xm6 outn x2 vdd vdd sg13_lv_pmos w=300u l=0.5u ng=20 as=61.5p ad=57p ps=338.2u pd=307.6u
xm7 outp vbn vss vss sg13_lv_nmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u                ; 0.5 mA load
xm8 outn vbn vss vss sg13_lv_nmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u

* Miller compensation, always in
xrz1 x1 z1 vss rppd w=2u l=2.3u b=0                  ; 300 ohm, about 2/gm5
xcc1 z1 outp cap_cmim w=6.3u l=6.3u                   ; 60 fF, the devices add about 0.25 pF
xrz2 x2 z2 vss rppd w=2u l=2.3u b=0
xcc2 z2 outn cap_cmim w=6.3u l=6.3u

* reset compensation, switched in by cc
* The first-stage plate is cut by a wide PMOS alone. x sits one PMOS gate-source voltage under
* vdd, where an NMOS switch is off at every corner and the PMOS has little drive at ss_cold, so
* its 100 to 300 ohm are part of the nulling resistance. While out, both plates are cut and drift through
* 1 MOhm devices to the levels they meet again, so neither node is kicked.
xinv ccb cc vdd vss sg13g2_inv_1
xmsx1 x1 ccb ra1 vdd sg13_lv_pmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xrza1 ra1 rb1 vss rppd w=2u l=3.5u b=0                ; 455 ohm
* Each 12 pF is two halves of 89.4 x 44.7 um, because one MIM device may cover at most 5625 um2.
xcca1a rb1 rc1 cap_cmim w=44.7u l=89.4u               ; 6 pF
xcca1b rb1 rc1 cap_cmim w=44.7u l=89.4u
xmson1 rc1 cc outp vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmsop1 rc1 ccb outp vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpk1 rb1 ccb vpark vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqk1 rc1 ccb vcm vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsx2 x2 ccb ra2 vdd sg13_lv_pmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xrza2 ra2 rb2 vss rppd w=2u l=3.5u b=0
xcca2a rb2 rc2 cap_cmim w=44.7u l=89.4u
xcca2b rb2 rc2 cap_cmim w=44.7u l=89.4u
xmson2 rc2 cc outn vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmsop2 rc2 ccb outn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpk2 rb2 ccb vpark vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqk2 rc2 ccb vcm vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CMFB reference, halved as the sense is, so a PMOS pair works at either level
xrrt vcm ref vss rppd w=0.5u l=192u b=0               ; 100 k, half the reference load
xrrb ref vss vss rppd w=0.5u l=192u b=0
xcrt vcm ref cap_cmim w=5.1u l=5.1u
xcrb ref vss cap_cmim w=1.5u l=1.5u

* CMFB amplifier
xmpct1 sa vbp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u          ; 100 uA
xmpct2 sb vbp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
xrdeg sa sb vss rppd w=0.5u l=5.8u b=0                ; 3 k sets the CMFB transconductance
* The reset compensation slows the common-mode loop, so cc also shunts the degeneration.
xmdeg sa ccb dg vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdeg2 dg sb vss rppd w=0.5u l=3.85u b=0              ; 2 k
xmpc vcmfb cm sa vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
xmpr dump ref sb vdd sg13_lv_pmos w=36u l=0.5u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u
xmndc vcmfb vbnc nd vss sg13_lv_nmos w=45u l=1u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u          ; cascode replica puts nd at the folding level
xmnd nd vcmfb vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u             ; 100 uA
xmndc2 dump vbnc nd2 vss sg13_lv_nmos w=45u l=1u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u
xmnd2 nd2 dump vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

.ends ota
