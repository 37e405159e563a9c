.subckt startup VDD VSS PG PC KICK EN

* DIVIDER
* Two long diodes keep the start current within 3x from ss at 2.7 V, -40 C to ff at 3.6 V, 125 C.
XMDS DIVS PWU VDD VDD sg13_hv_pmos w=2u l=0.45u     ; divider switch
XMDE DIVE en_inverted DIVS VDD sg13_hv_pmos w=2u l=0.45u ; opens the divider while EN is low
XMDP VBN VBN DIVE VDD sg13_hv_pmos w=1u l=10u       ; 2.4 uA at tt
XMDN VBN VBN VSS VSS sg13_hv_nmos w=1u l=10u        ; reference for every start current
XMDC VBN PWU VSS VSS sg13_hv_nmos w=1u l=0.45u      ; holds VBN at VSS after release

* CASCODE WILSON SOURCE INTO KICK
XM6 WIN VBN VSS VSS sg13_hv_nmos w=3u l=10u         ; 3x divider: 3 uA at ss_cold, 9 uA at ff_hot
XMW1 W1 W2 VDD VDD sg13_hv_pmos w=8u l=1u
XMW2 W2 W2 VDD VDD sg13_hv_pmos w=8u l=1u           ; wide, so the Wilson fits in 2.7 V
XMW4 WIN WIN W1 VDD sg13_hv_pmos w=8u l=1u          ; balances Vds of MW1 and MW2
XMW3 WOUT WIN W2 VDD sg13_hv_pmos w=8u l=1u
XMSK KICK PWU WOUT VDD sg13_hv_pmos w=1u l=0.45u    ; start switch, narrow for low leakage

* OFF-STATE CLAMPS
* After release the Wilson's gates and the sink node would float between off devices.
* These hold them at a rail; floating, they stalled the transient solver on the release
* edge. A clamp on WOUT was tried too, and stalled the solver there itself.
XMCW WIN PWD VDD VDD sg13_hv_pmos w=1u l=0.45u      ; Wilson gates to VDD

* SINK FROM PG
* Kept under the release threshold, so the sink alone can never release the start-up.
XM7 SNK VBN VSS VSS sg13_hv_nmos w=0.3u l=10u       ; 0.3x divider
XMSG PG PWD SNK VSS sg13_hv_nmos w=1u l=0.45u       ; start switch
XMCS SNK PWU sink_clamp VSS sg13_hv_nmos w=1u l=0.45u ; sink node to VSS after release

* RELEASE SENSE
XMS SC PG VDD VDD sg13_hv_pmos w=24u l=4.8u ng=3    ; half a core unit: half the core current
XMSC SENSE PC SC VDD sg13_hv_pmos w=24u l=4.8u ng=3
XM8 SENSE VBN VSS VSS sg13_hv_nmos w=0.3u l=10u     ; threshold: 0.7 uA in the half copy, 1.4 uA of core current at tt
XCS SENSE VSS cap_cmim w=10u l=10u                  ; 150 fF, holds SENSE low through the ramp

* INVERTER PAIR
XI1P PWD SENSE VDD VDD sg13_hv_pmos w=2u l=1u          ; l=1u, as the EN buffer
XI1N PWD SENSE VSS VSS sg13_hv_nmos w=1u l=1u
XI2P PWU PWD VDD VDD sg13_hv_pmos w=2u l=1u
XI2N PWU PWD VSS VSS sg13_hv_nmos w=1u l=1u

* POWER-DOWN
* SENSE holds the released state, so EN low resets it, and PWD and PWU follow to the armed
* state. EN opens the divider in series and holds VBN at VSS before the re-arm closes XMDS,
* so no start current flows until the wake. The reset is weak: SENSE falls only as the core's
* current falls, and no fast SENSE edge couples into PC through the sense copy. The sink
* node's clamp opens first, because at the re-arm XMSG closes before XMCS opens, and that
* path pulled PG down while the core still ran.
XMEN1P en_inverted EN VDD VDD sg13_hv_pmos w=2u l=1u       ; buffer as a trim bit's; l=1u: a tenth of the NMOS leakage hot
XMEN1N en_inverted EN VSS VSS sg13_hv_nmos w=1u l=1u
XMEN2P en_buffered en_inverted VDD VDD sg13_hv_pmos w=2u l=1u
XMEN2N en_buffered en_inverted VSS VSS sg13_hv_nmos w=1u l=1u
XMSR SENSE en_inverted VSS VSS sg13_hv_nmos w=0.3u l=10u    ; SENSE reset, 7 to 9 uA
XMVB VBN en_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u      ; VBN to VSS
XMWE WIN en_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u      ; Wilson gates to VDD
XMCE sink_clamp en_buffered VSS VSS sg13_hv_nmos w=1u l=0.45u ; sink clamp, open while EN is low
.ends startup
