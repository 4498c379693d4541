* ==============================================================================
* milbo_clkgen.spice  --  Two-phase non-overlapping clock and phase drivers
* ==============================================================================

.subckt milbo_clkgen GCLK ENB PH1 PH2 VDD VDDS VSS drive=1

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
* fixed, one light load on the clock-gate cell
xclk_n_p    clk_n    GCLK     VDDS VDDS  sg13_lv_pmos  w=1u               l=0.13u  ng=1
xclk_n_n    clk_n    GCLK     VSS  VSS   sg13_lv_nmos  w=0.5u             l=0.13u  ng=1
xclk_p_p    clk_p    clk_n    VDDS VDDS  sg13_lv_pmos  w={1u*drive}       l=0.13u  ng={drive}
xclk_p_n    clk_p    clk_n    VSS  VSS   sg13_lv_nmos  w={0.5u*drive}     l=0.13u  ng={drive}

* ------------------------------------------------------------------------------
* Non-overlap gates
* ------------------------------------------------------------------------------
* Each request gate is ratioed: the weak PMOS pulls up while the clock asks for
* the phase, and the thick-oxide NMOS holds the request low until the other
* phase's delay node falls below the thick-oxide threshold. Sensing at that
* threshold starts the gap earlier at slow corners, so it offsets the slower
* logic. The two devices fight only during the gap, below 0.1 pC a cycle.
* 0.6 um pull-up: fight charge against request rise time
xon1_up     on1      clk_n    VDDS VDDS  sg13_lv_pmos  w={0.6u*drive}     l=0.13u  ng={drive}
xon1_clk    on1      clk_n    VSS  VSS   sg13_lv_nmos  w={1u*drive}       l=0.13u  ng={drive}
* 4 um: holds the request below the next inverter's threshold
xon1_hold   on1      delay2   VSS  VSS   sg13_hv_nmos  w={4u*drive}       l=0.6u   ng={drive}

xon2_up     on2      clk_p    VDDS VDDS  sg13_lv_pmos  w={0.6u*drive}     l=0.13u  ng={drive}
xon2_clk    on2      clk_p    VSS  VSS   sg13_lv_nmos  w={1u*drive}       l=0.13u  ng={drive}
xon2_hold   on2      delay1   VSS  VSS   sg13_hv_nmos  w={4u*drive}       l=0.6u   ng={drive}

* ------------------------------------------------------------------------------
* Gap delay
* ------------------------------------------------------------------------------
* A long-channel NMOS discharges the delay node once its phase is released.
* Its current varies less across corners than a short device's or rhigh's.
* 0.5/4 um with the cap: 0.7 ns gap at tt
xdelay1_p   delay1   off1     VDDS VDDS  sg13_lv_pmos  w={0.5u*drive}     l=0.13u  ng={drive}
xdelay1_n   delay1   off1     VSS  VSS   sg13_lv_nmos  w={0.5u*drive}     l=4u     ng={drive}
xdelay1_c   delay1   VSS                 cap_cmim      w=2.7u             l={2.7u*drive}

xdelay2_p   delay2   off2     VDDS VDDS  sg13_lv_pmos  w={0.5u*drive}     l=0.13u  ng={drive}
xdelay2_n   delay2   off2     VSS  VSS   sg13_lv_nmos  w={0.5u*drive}     l=4u     ng={drive}
xdelay2_c   delay2   VSS                 cap_cmim      w=2.7u             l={2.7u*drive}

* ------------------------------------------------------------------------------
* Predrivers, taper about 4
* ------------------------------------------------------------------------------
xoff1_p     off1     on1      VDDS VDDS  sg13_lv_pmos  w={1.5u*drive}     l=0.13u  ng={drive}
xoff1_n     off1     on1      VSS  VSS   sg13_lv_nmos  w={0.75u*drive}    l=0.13u  ng={drive}
xmid1_p     mid1     off1     VDDS VDDS  sg13_lv_pmos  w={4u*drive}       l=0.13u  ng={drive}
xmid1_n     mid1     off1     VSS  VSS   sg13_lv_nmos  w={2u*drive}       l=0.13u  ng={drive}
* 16/8 um: final gates of about 0.3 pF a drive unit
xgate1_p    gate1    mid1     VDDS VDDS  sg13_lv_pmos  w={16u*drive}      l=0.13u  ng={4*drive}
xgate1_n    gate1    mid1     VSS  VSS   sg13_lv_nmos  w={8u*drive}       l=0.13u  ng={2*drive}

xoff2_p     off2     on2      VDDS VDDS  sg13_lv_pmos  w={1.5u*drive}     l=0.13u  ng={drive}
xoff2_n     off2     on2      VSS  VSS   sg13_lv_nmos  w={0.75u*drive}    l=0.13u  ng={drive}
xmid2_p     mid2     off2     VDDS VDDS  sg13_lv_pmos  w={4u*drive}       l=0.13u  ng={drive}
xmid2_n     mid2     off2     VSS  VSS   sg13_lv_nmos  w={2u*drive}       l=0.13u  ng={drive}
xgate2_p    gate2    mid2     VDDS VDDS  sg13_lv_pmos  w={16u*drive}      l=0.13u  ng={4*drive}
xgate2_n    gate2    mid2     VSS  VSS   sg13_lv_nmos  w={8u*drive}       l=0.13u  ng={2*drive}

* ------------------------------------------------------------------------------
* Park control on VDD
* ------------------------------------------------------------------------------
* The phases stay parked until VDDS is up as well as ENB low. Without this, the
* unpowered predrivers would turn both pull-ups on while VDDS ramps at enable,
* and the last pump node would lose charge into VOUT and then fall below VSS.
xenable_p   enable   ENB      VDD  VDD   sg13_hv_pmos  w=1u               l=0.5u   ng=1
xenable_n   enable   ENB      VSS  VSS   sg13_hv_nmos  w=1u               l=0.6u   ng=1
* park = nand(enable, VDDS); 10 um pull-ups park both phases within 40 ns
* of ENB rising at ss_cold
xpark_en_p  park     enable   VDD  VDD   sg13_hv_pmos  w={10u*(drive+1)/2}   l=0.5u  ng={drive+1}
xpark_rl_p  park     VDDS     VDD  VDD   sg13_hv_pmos  w={10u*(drive+1)/2}   l=0.5u  ng={drive+1}
xpark_en_n  park     enable   park_mid VSS  sg13_hv_nmos  w={4u*(drive+1)/2}  l=0.6u  ng={drive+1}
xpark_rl_n  park_mid VDDS     VSS  VSS   sg13_hv_nmos  w={4u*(drive+1)/2}   l=0.6u  ng={drive+1}

* ------------------------------------------------------------------------------
* Final stages on VDD: NOR2 of park and the predriver
* ------------------------------------------------------------------------------
* The park PMOS is shared by both phases, since only one phase is high at a time.
* Pull-ups scale as (drive+1)/2: the boost branch has the same cells as the
* regulation branch, so its edges need less than five times the pull-up, and
* the smaller header keeps the disabled leakage down.
* 300 um: 21 nA disabled at ff_hot for drive=5, 1.3 ns edges at ss_cold
xpark_head  rail     park     VDD  VDD   sg13_hv_pmos  w={300u*(drive+1)/2}  l=0.5u  ng={30*(drive+1)}

* 150 um: PH1 rise 1.3 ns at ss_cold under a 16-unit branch phase
xph1_p      PH1      gate1    rail VDD   sg13_hv_pmos  w={150u*(drive+1)/2}  l=0.5u  ng={15*(drive+1)}
* 28 um: fall delay matched to the rise delay, so the gap holds over corners
xph1_n      PH1      gate1    VSS  VSS   sg13_hv_nmos  w={28u*drive}      l=0.6u   ng={8*drive}
* holds PH1 low while parked
xph1_park   PH1      park     VSS  VSS   sg13_hv_nmos  w={4u*drive}       l=0.6u   ng={drive}

* PH2 carries 12 units against 16 on PH1
xph2_p      PH2      gate2    rail VDD   sg13_hv_pmos  w={120u*(drive+1)/2}  l=0.5u  ng={12*(drive+1)}
xph2_n      PH2      gate2    VSS  VSS   sg13_hv_nmos  w={21u*drive}      l=0.6u   ng={6*drive}
xph2_park   PH2      park     VSS  VSS   sg13_hv_nmos  w={4u*drive}       l=0.6u   ng={drive}

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cwire_gate1  gate1  VSS  {10f*drive}
cwire_gate2  gate2  VSS  {10f*drive}
cwire_rail   rail   VSS  {20f*drive}
cwire_park   park   VSS  {20f*drive}
cwire_ph1    PH1    VSS  {20f*drive}
cwire_ph2    PH2    VSS  {20f*drive}

.ends milbo_clkgen
