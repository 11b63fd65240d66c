* ufp_bias: VCC2 regulator and the IBIAS and IAUX references of the output slice

* two-stage amplifiers, OUT rises with INP - INN; the second stage matches the mirror's current density
.subckt ufp_bias_amp_core INP INN OUT PB iovdd iovss
XMT TAIL PB iovdd iovdd sg13_hv_pmos w=4u l=2u ng=1
XM1 D1 INN TAIL iovdd sg13_hv_pmos w=160u l=4u ng=16
XM2 O1 INP TAIL iovdd sg13_hv_pmos w=160u l=4u ng=16
XM3 D1 D1 iovss iovss sg13_hv_nmos w=40u l=4u ng=4
XM4 O1 D1 iovss iovss sg13_hv_nmos w=40u l=4u ng=4
XM5 OUT O1 iovss iovss sg13_hv_nmos w=40u l=4u ng=4
XM6 OUT PB iovdd iovdd sg13_hv_pmos w=2u l=2u ng=1
XCC OUT CZ cap_cmim w=37u l=37u
XRZ CZ O1 iovss rppd w=1u l=7.2u
.ends ufp_bias_amp_core

.subckt ufp_bias_amp INP INN OUT PB iovdd iovss
XMT TAIL PB iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2
XM1 D1 INN TAIL iovdd sg13_hv_pmos w=40u l=4u ng=4
XM2 O1 INP TAIL iovdd sg13_hv_pmos w=40u l=4u ng=4
XM3 D1 D1 iovss iovss sg13_hv_nmos w=10u l=2u ng=1
XM4 O1 D1 iovss iovss sg13_hv_nmos w=10u l=2u ng=1
XM5 OUT O1 iovss iovss sg13_hv_nmos w=40u l=2u ng=4
XM6 OUT PB iovdd iovdd sg13_hv_pmos w=32u l=2u ng=4
XCC OUT CZ cap_cmim w=32u l=32u
XRZ CZ O1 iovss rppd w=1u l=7.2u
.ends ufp_bias_amp

* single stage for the regulator, OUT rises with INP - INN
.subckt ufp_bias_ota INP INN OUT PB iovdd iovss
XMT TAIL PB iovss iovss sg13_hv_nmos w=8u l=2u ng=1
XM1 D1 INP TAIL iovss sg13_hv_nmos w=80u l=2u ng=8
XM2 OUT INN TAIL iovss sg13_hv_nmos w=80u l=2u ng=8
XM3 D1 D1 iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2
XM4 OUT D1 iovdd iovdd sg13_hv_pmos w=16u l=2u ng=2
.ends ufp_bias_ota

.subckt ufp_bias VCC2 IBIAS IAUX RREF iovdd iovss vdd vss
* amplifier tail bias
XMPB PB PB iovdd iovdd sg13_hv_pmos w=2u l=4u ng=1
XMNB PB PB iovss iovss sg13_hv_nmos w=2u l=4u ng=1

* bandgap core; each HBT group is sixteen instances, because the kit's mismatch model varies each instance's area alone
XA1 Y X G1 PB iovdd iovss ufp_bias_amp_core
XMO BG G1 iovdd iovdd sg13_hv_pmos w=40u l=1u ng=4
XRA BG X iovss rppd w=2u l=21.5u
XRB BG Y iovss rppd w=2u l=21.5u
XR1 Y Z iovss rppd w=2u l=4u
XQ1_0 X X iovss iovss npn13G2 Nx=1
XQ1_1 X X iovss iovss npn13G2 Nx=1
XQ1_2 X X iovss iovss npn13G2 Nx=1
XQ1_3 X X iovss iovss npn13G2 Nx=1
XQ1_4 X X iovss iovss npn13G2 Nx=1
XQ1_5 X X iovss iovss npn13G2 Nx=1
XQ1_6 X X iovss iovss npn13G2 Nx=1
XQ1_7 X X iovss iovss npn13G2 Nx=1
XQ1_8 X X iovss iovss npn13G2 Nx=1
XQ1_9 X X iovss iovss npn13G2 Nx=1
XQ1_10 X X iovss iovss npn13G2 Nx=1
XQ1_11 X X iovss iovss npn13G2 Nx=1
XQ1_12 X X iovss iovss npn13G2 Nx=1
XQ1_13 X X iovss iovss npn13G2 Nx=1
XQ1_14 X X iovss iovss npn13G2 Nx=1
XQ1_15 X X iovss iovss npn13G2 Nx=1
XQN_0 Z Z iovss iovss npn13G2 Nx=10
XQN_1 Z Z iovss iovss npn13G2 Nx=10
XQN_2 Z Z iovss iovss npn13G2 Nx=10
XQN_3 Z Z iovss iovss npn13G2 Nx=10
XQN_4 Z Z iovss iovss npn13G2 Nx=10
XQN_5 Z Z iovss iovss npn13G2 Nx=10
XQN_6 Z Z iovss iovss npn13G2 Nx=10
XQN_7 Z Z iovss iovss npn13G2 Nx=10
XQN_8 Z Z iovss iovss npn13G2 Nx=10
XQN_9 Z Z iovss iovss npn13G2 Nx=10
XQN_10 Z Z iovss iovss npn13G2 Nx=10
XQN_11 Z Z iovss iovss npn13G2 Nx=10
XQN_12 Z Z iovss iovss npn13G2 Nx=10
XQN_13 Z Z iovss iovss npn13G2 Nx=10
XQN_14 Z Z iovss iovss npn13G2 Nx=10
XQN_15 Z Z iovss iovss npn13G2 Nx=10
XQN_16 Z Z iovss iovss npn13G2 Nx=10
XQN_17 Z Z iovss iovss npn13G2 Nx=10
XQN_18 Z Z iovss iovss npn13G2 Nx=10
XQN_19 Z Z iovss iovss npn13G2 Nx=10
XQN_20 Z Z iovss iovss npn13G2 Nx=10
XQN_21 Z Z iovss iovss npn13G2 Nx=10
XQN_22 Z Z iovss iovss npn13G2 Nx=10
XQN_23 Z Z iovss iovss npn13G2 Nx=10
XQN_24 Z Z iovss iovss npn13G2 Nx=10
XQN_25 Z Z iovss iovss npn13G2 Nx=10
XQN_26 Z Z iovss iovss npn13G2 Nx=10
XQN_27 Z Z iovss iovss npn13G2 Nx=10
XQN_28 Z Z iovss iovss npn13G2 Nx=10
XQN_29 Z Z iovss iovss npn13G2 Nx=10
XQN_30 Z Z iovss iovss npn13G2 Nx=10
XQN_31 Z Z iovss iovss npn13G2 Nx=10

* bias of the other amplifiers from the core's PTAT current
XMPC NC G1 iovdd iovdd sg13_hv_pmos w=1.4u l=1u ng=1
XMNC NC NC iovss iovss sg13_hv_nmos w=4u l=2u ng=1
XMNP PC NC iovss iovss sg13_hv_nmos w=4u l=2u ng=1
XMPP PC PC iovdd iovdd sg13_hv_pmos w=8u l=2u ng=1

* start-up: pulls G1 down until BG rises
XMS3 S PB iovdd iovdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2 S BG iovss iovss sg13_hv_nmos w=2u l=1u ng=1
XMS1 G1 S iovss iovss sg13_hv_nmos w=0.5u l=2u ng=1

* IBIAS: BG across the on-chip rppd and the off-chip RREF in parallel
XA2 BG RREF G2 PC iovdd iovss ufp_bias_amp
XMF DA G2 RREF iovss sg13_hv_nmos w=200u l=1u ng=20
XMA DA DA iovdd iovdd sg13_hv_pmos w=60u l=1u ng=6
XMB IBIAS DA iovdd iovdd sg13_hv_pmos w=258.57u l=1u ng=26
XRON RREF iovss iovss rppd w=2u l=70.3u
XDN iovss RREF dantenna w=27.78u l=1.26u m=2
XDP RREF iovdd dpantenna w=27.78u l=1.26u m=2

* IAUX: V_BE of the core's diode over an rppd
XA3 X W G3 PC iovdd iovss ufp_bias_amp
XMCF DC G3 W iovss sg13_hv_nmos w=40u l=1u ng=4
XMC DC DC iovdd iovdd sg13_hv_pmos w=30u l=1u ng=4
XRC W iovss iovss rppd w=2u l=20u
XMC2 IAUX DC iovdd iovdd sg13_hv_pmos w=80.24u l=1u ng=16

* VCC2: iovdd less a drop from the sum of the V_BE and PTAT currents
XMC3 ND DC iovdd iovdd sg13_hv_pmos w=16u l=1u ng=2
XMP2 ND G1 iovdd iovdd sg13_hv_pmos w=9.2u l=1u ng=1
XMND ND ND iovss iovss sg13_hv_nmos w=16u l=2u ng=2
XMNS REF ND iovss iovss sg13_hv_nmos w=16u l=2u ng=2
XRR iovdd REF iovss rppd w=2u l=19.5u
XA4 VCC2 REF G4 NC iovdd iovss ufp_bias_ota
XMPASS VCC2 G4 iovdd iovdd sg13_hv_pmos w=600u l=0.45u ng=60
XCC G4 VCC2 cap_cmim w=37u l=37u
XMDEC iovss VCC2 iovss iovss sg13_hv_nmos w=10u l=10u ng=1 m=23
.ends ufp_bias
