* emeld_ea: error amplifier with soft start and start-done
.subckt emeld_ea VIN INP INN OUT EN VSS NB PB READY DONE

* LEVEL SHIFT
* 4/20 um: VGS about 0.4 V at 1 uA, flat over corners; 80 um2 for 0.44 mV of VT mismatch
XMSFP VIN INP SP VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSFN VIN INN SN VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sinks copy the followers, so their mismatch adds about the followers' own
XMKP SP KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN SN KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKR KG PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKD KG KG VSS VSS sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* 40/4 um at 1 uA: weak inversion, gm about 23 uS, gm/gds about 460; body at CS for tail headroom
XMP1 D1 SP CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMP2 OUT SN CS CS sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* soft-start input beside MP1: the lower of SS and SP takes the positive side's current.
* A quarter of MP1, so its gate load on SS stays small while it sits in triode at the start of
* the ramp; the hand-over is then centred at SS = SP - nUT ln 4. SS ends at VIN and MP3 is off.
XMP3 D1 SS CS CS sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* tail, three PB units
XMT CS PB VIN VIN sg13_lv_pmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wake boost: two more units from PBW, so VSET can slew with the ramp (5 uA into 12 pF)
XMTB CS PBW VIN VIN sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BOOST BIAS
* PBW follows PB until start-done, then rises slowly to VIN (50 nA into 0.5 pF). The boost must
* fade over about 1 us: cut at once, it moves CS by 40 mV and kicks SP, and VREF through the follower.
XMPW PBW Q PB VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNW PBW QB PB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU PBW QB VIN VIN sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCPW PBW VSS cap_cmim w=18u l=18u

* CASCODED NMOS MIRROR
* MN at 6/10 um sits in moderate inversion so MC1 keeps out of triode (systematic offset)
XMC1 D1 VCN E1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMC2 OUT VCN E2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN1 E1 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 E2 D1 VSS VSS sg13_lv_nmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMCR VCN PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB VCN VCN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION
* 9 pF at VSET keeps loop 2's crossover far below the FVF's (ea_loop)
XCC OUT VSS cap_cmim w=77u l=77u
* 3 pF more until start-done: with the wake boost loop 2 crossed near 0.8 MHz at 25 deg and rang
* for 3 us at zero load. After start-done 9 pF lets VSET follow a release from 10 mA quickly.
XMCW OUT QB CW VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCW CW VSS cap_cmim w=45u l=45u

* ENABLE
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P ENB EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN OUT EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* GOB = NAND(EN, READY): resets the ramp and the start-done latch
XMG1N GOB EN G1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2N G1 READY VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG1P GOB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG2P GOB READY VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3N GO GOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG3P GO GOB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WAKE PULL-DOWN OF VSET
* D (0.1 pF) charged by a quarter PB unit from READY: PRE lasts about 0.2 us after READY.
* D starts at READY, not at EN, because the bias start-up kick floods every PB device at first.
XMDC D PB VIN VIN sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDR D GOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD D VSS cap_cmim w=8u l=8u
* long first inverter: D ramps slowly
XMI2N DB D VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P DB D VIN VIN sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI3N D2 DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P D2 DB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PRE = NOR(ENB, D2)
XMN4A PRE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B PRE D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4A P4 ENB VIN VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4B PRE D2 P4 VIN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VSET from VIN to VSS in about 20 ns. The ramp starts from 0 V, so VSET must start at the bottom
* of its range: a precharge near the working point lets VOUT jump to VREF before the ramp.
XMPRE OUT PRE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* SN floats up while EN is low; 15 uA brings it down in 0.1 us. SP gets no such pull-down: it
* dipped the VREF pin by 15 mV and let start-done fire before SP had settled.
XMSPN SN PRE VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SOFT START
* one PB unit into 2.2 pF: 0.46 V/us, about the boosted pair's slew, so VOUT can follow.
* SS reaches SP about 1 us after READY. No current flows once SS has reached VIN.
XMSS SS PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSS SS VSS cap_cmim w=38u l=38u
XMSSR SS GOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* START-DONE COMPARATOR
* DO rises when SS passes SP - nUT ln 2 (MD2 is two units against one): there MP3 carries half of
* MP1's current and VOUT's target is VREF - nUT ln 1.5, 12 to 16 mV below VREF over temperature.
* MD3 on SN holds DO low as well until VOUT is within nUT ln 1.6 (14 to 19 mV) of VREF, so a
* ramp that runs ahead of VOUT (the bias settling, an inrush at X) cannot release the controller.
* The band is wide against the amplifier's offset (3 sigma about 4 mV); a time-out covers the rest.
* Once Q is set MS3 drops MD3, which pushes DO firmly high: no idling at the trip point.
* The comparator stays biased after start-done (1 uA): cutting its tail kicked SP by 50 mV.
* 4 um units keep its gate load on SP and SN small (loop 2's margin at fast_hot).
XMDT DCS PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1 DA SS DCS DCS sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3 D3 SN DCS DCS sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMS3 DA Q D3 VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2A DO SP DCS DCS sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2B DO SP DCS DCS sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA DA DA VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLO DO DA VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* DO low in reset
XMDOR DO GOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI5N DOB DO VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI5P DOB DO VIN VIN sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* START-DONE FILTER
* DO must stay high for about 1.2 us before the latch sets, so that loop 2 has rung out its wake
* overshoot (20 mV at typical, zero load) before the first window decision. At EN, X's inrush can carry VOUT above
* VREF and the bias start pulls SP low; VOUT then falls through the band while the ramp test already
* passes, and a bare DO released the controller 60 mV before VOUT's dip (fast_hot, zero load).
* The delay is a long PMOS (about 3 Mohm) into 0.2 pF, not a PB current: for the first 0.5 us the
* bias runs at up to 20 times its current, which made a PB-fed delay pass in 0.1 us.
XMFP FL DOB VIN VIN sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFR FL DOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCFL FL VSS cap_cmim w=19u l=19u
XMI6N SETB FL VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI6P SETB FL VIN VIN sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* START-DONE TIME-OUT
* If VOUT never reaches the band (the analog path stuck), the controller is released anyway after
* about 4 us (two long PMOS, about 6 Mohm, into 1 pF), so the digital loop can still lift VOUT.
* Once the latch is set the ramp is stopped and cleared: left running, TS crept through MI7's
* threshold for microseconds after start-done and MI7 drew about 1.6 uA. DONE, not Q, stops it:
* cleared from Q, TS held Q at 0.37 V, short of the latch's threshold, and the latch never set.
XMTQ TC0 DONE VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP1 TC1 GOB TC0 VIN sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP2 TS GOB TC1 VIN sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCTS TS VSS cap_cmim w=26u l=26u
XMTR TS GOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* TC1 sits between two off devices in reset and floated there: slow_cold load_step showed it
* coupled to -2.7 V when GOB fell. It is held low in reset now.
XMTR1 TC1 GOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15/10 um, slow against the latch: a 0.5/0.13 um clear made the time-out oscillate
XMTRQ TS DONE VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI7N TSB TS VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI7P TSB TS VIN VIN sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* START-DONE LATCH
* NAND SR latch: Q = NAND(SETB, TSB, QB), QB = NAND(GO, Q); held reset while EN or READY is low
XML1N Q SETB L1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5N L1 TSB L3 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2N L3 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML1P Q SETB VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML5P Q TSB VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML2P Q QB VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3N QB GO L2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4N L2 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML3P QB GO VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML4P QB Q VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DONE = AND(Q, READY), drives the controller's reset gate and bridge
XMA1N DNB Q A1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2N A1 READY VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1P DNB Q VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2P DNB READY VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3N DONE DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3P DONE DNB VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VSET LOWER CLAMP
* MK, a 1/16 copy of M2 from VOUT, against 2 uA: trips at I2 = 32 uA, well past the fold sink's
* start at I2 = Ib; when VSET falls about 70 mV under VOUT - VSG2,
* KB falls and MKSW feeds 4 uA into VSET, twice what the pair can sink in regulation
XMK K OUT INN INN sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMKS K NB VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKE K ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKIP KB K VIN VIN sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKIN KB K VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKC KS PB VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMKSW OUT KB KS VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four more units from PBW while the boosted pair sinks 4 uA
XMKCB KS PBW VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* VSET LOWER CLAMP REFERRED TO VREF, AFTER START-DONE
* Holds VSET just under its sourcing level VREF - VSG2(4 uA), so after a load release the fold sink
* alone follows VOUT, CH takes coarse units off, and the hand-over back to MPA needs little VSET.
* The comparator is slow on purpose: a fast one held VSET still and VOUT sagged 24 mV into CL.
* MRV 0.55 um: 0.5 um failed the 1 mA window at fast_hot, 0.6 um left VOUT 4.8 mV high.
XMRV VSS OUT LIFT LIFT sg13_lv_pmos w=0.55u l=0.5u as=0.187p ad=0.187p ps=1.78u pd=1.78u
XMRC LIFT PB VIN VIN sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* LIFT against VREF, which reaches only a gate: CMPW takes the VREF side's current down and the
* LIFT side's up, so it swings rail to rail and falls when LIFT is below VREF
XMVA CMPA INP CMPT VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVB CMPB LIFT CMPT VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the tail runs from EN: gated by Q it left the comparator's nodes floating before start-done,
* and psr stopped on 'timestep too small' at its 1 us load step
XMVT CMPT NB VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVDA CMPA CMPA VIN VIN sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMVMA CMPN CMPA VIN VIN sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascoded: each mirror's drain sits near its diode's level, else the mirrors' output
* conductance alone moved the trip by 9 to 13 mV
XMVCN CMPN CMPN CMPE VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVDN CMPE CMPE VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVCW CMPW CMPN CMPF VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVMN CMPF CMPE VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVDB CMPB CMPB VIN VIN sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMVMB CMPW CMPB VIN VIN sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* CMPW at VIN until start-done: the soft start begins with VSET at 0 V
XMVR CMPW Q VIN VIN sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* up to 4 uA into VSET, past the pair's 3 uA
XMVC CMPS PB VIN VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMVG OUT CMPW CMPS VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VSET UPPER CLAMP UNTIL START-DONE
* While VOUT lags the ramp (below the followers' range, or X still high) the pair would wind VSET
* up. MU, a quarter copy of M2 like MK, against 0.25 uA: when VSET rises about 45 mV above
* VOUT - VSG2, U falls and 12 uA pulls VSET down, three times the boosted pair's source.
XMU U OUT INN INN sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUS U NB UW VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUW UW QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUE U ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* UB = NOR(U, Q). After start-done MUW has cut MUS, so U floats and may sit low while VSET is
* high: Q must hold the drive off, or a floating U switches 12 uA onto VSET.
XMUQP UP Q VIN VIN sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUIP UB U UP VIN sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUIN UB U VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUQN UB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUD OUT UB UD VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC UD NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* WIRE LOADS
* floorplan 200 x 130 um: CC and CSS on the left, pair and mirror in the middle, logic on the right
CPARASITIC_INP INP VSS 8f
CPARASITIC_INN INN VSS 16f
CPARASITIC_OUT OUT VSS 30f
CPARASITIC_CW CW VSS 4f
CPARASITIC_SP SP VSS 16f
CPARASITIC_SN SN VSS 16f
CPARASITIC_CS CS VSS 8f
CPARASITIC_D1 D1 VSS 10f
CPARASITIC_KG KG VSS 8f
CPARASITIC_VCN VCN VSS 8f
CPARASITIC_SS SS VSS 16f
CPARASITIC_PB PB VSS 30f
CPARASITIC_NB NB VSS 6f
CPARASITIC_EN EN VSS 8f
CPARASITIC_ENB ENB VSS 20f
CPARASITIC_PRE PRE VSS 12f
CPARASITIC_GOB GOB VSS 12f
CPARASITIC_Q Q VSS 12f
CPARASITIC_QB QB VSS 12f
CPARASITIC_FL FL VSS 8f
CPARASITIC_TS TS VSS 8f
CPARASITIC_PBW PBW VSS 12f
CPARASITIC_READY READY VSS 10f
CPARASITIC_DONE DONE VSS 10f
CPARASITIC_LIFT LIFT VSS 6f
CPARASITIC_CMPW CMPW VSS 4f
.ends emeld_ea
