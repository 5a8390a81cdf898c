* ------------------------------------------------------------------------------
* lpf.spice  loop filter with switched tap follower preset
* ------------------------------------------------------------------------------
.subckt lpf VCTRL VC1 PRE PVC HEN PS1 PS0 VDDHV VDD GND

* ---- filter ----
XR1  VCTRL VC1 GND rppd w=2u l=54.2u              ; 7 kohm, 2 um wide for the fast-mode pump current
XC1a VC1 GND cap_cmim w=75u l=75u                 ; C1 = 34 pF as four largest units
XC1b VC1 GND cap_cmim w=75u l=75u
XC1c VC1 GND cap_cmim w=75u l=75u
XC1d VC1 GND cap_cmim w=75u l=75u
XC2  VCTRL GND cap_cmim w=39u l=39u               ; C2 = 2.3 pF

* ---- level shifters ----
* The pull-down on the right side has its gate on VDD and its source on the input, so
* no inverter is needed and nothing flows in either steady state.
XLP1 prel PRE GND GND sg13_hv_nmos w=2u l=0.45u   ; wins over the weak pMOS at 1.14 V gate
XLP2 preh VDD PRE GND sg13_hv_nmos w=2u l=0.45u
XLP3 prel preh VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u  ; weak cross-coupled load
XLP4 preh prel VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u

XLS1 ps1l PS1 GND GND sg13_hv_nmos w=2u l=0.45u
XLS2 ps1h VDD PS1 GND sg13_hv_nmos w=2u l=0.45u
XLS3 ps1l ps1h VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u
XLS4 ps1h ps1l VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u

XLS5 ps0l PS0 GND GND sg13_hv_nmos w=2u l=0.45u
XLS6 ps0h VDD PS0 GND sg13_hv_nmos w=2u l=0.45u
XLS7 ps0l ps0h VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u
XLS8 ps0h ps0l VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u

XLH1 henl HEN GND GND sg13_hv_nmos w=2u l=0.45u
XLH2 henh VDD HEN GND sg13_hv_nmos w=2u l=0.45u
XLH3 henl henh VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u
XLH4 henh henl VDDHV VDDHV sg13_hv_pmos w=0.5u l=1u

* PRE or PVC, ratioed. The long pMOS draws about 1 uA only while PRE or PVC is high.
XLO1 vc1l PRE GND GND sg13_hv_nmos w=1u l=0.45u
XLO2 vc1l PVC GND GND sg13_hv_nmos w=1u l=0.45u
XLO3 vc1l GND VDDHV VDDHV sg13_hv_pmos w=0.5u l=20u   ; about 1 uA pull-up
XLO4 vc1h vc1l GND GND sg13_hv_nmos w=1u l=0.45u     ; inverter for the pMOS gate
XLO5 vc1h vc1l VDDHV VDDHV sg13_hv_pmos w=1u l=0.45u

* ---- tap ladder ----
XRL1 VDDHV tap64 GND rppd w=1u l=139.86u          ; 36 kohm, taps at 0.64 0.50 0.36 of VDDHV
XRL2 tap64 tap50 GND rppd w=1u l=54.22u           ; 14 kohm
XRL3 tap50 tap36 GND rppd w=1u l=54.22u           ; 14 kohm
XRL4 tap36 foot  GND rppd w=1u l=139.42u          ; 36 kohm less the footer
XML1 foot HEN GND GND sg13_hv_nmos w=40u l=0.45u ng=4   ; footer, 1.14 V gate

* ---- tap select ----
* PS0 high selects the mid tap. Otherwise PS1 picks the low or the high tap.
XMT1 tapx ps1l tap36 GND sg13_hv_nmos w=1u l=0.45u          ; gate load only
XMT2 tapx ps1l tap64 VDDHV sg13_hv_pmos w=1u l=0.45u
XMT3 ref ps0l tap50 VDDHV sg13_hv_pmos w=1u l=0.45u
XMT4 ref ps0l tapx GND sg13_hv_nmos w=1u l=0.45u
XMT5 ref ps0h tapx VDDHV sg13_hv_pmos w=1u l=0.45u

* ---- follower bias ----
XMB1 pb pb VDDHV VDDHV sg13_hv_pmos w=4u l=1u     ; 10 uA reference
XRB1 pb bsw GND rppd w=0.5u l=292u                ; 150 kohm
XMB2 bsw HEN GND GND sg13_hv_nmos w=2u l=0.45u    ; bias branch off with HEN

* ---- idle clamps ----
* With HEN low, pb and out1 are clamped so that the output stage is hard off. Left
* floating, they let the output node drift to VDDHV (3 nA into the filter at ff and
* 125 C) and stall the operating point at -40 C.
XMO1 pb   henh VDDHV VDDHV sg13_hv_pmos w=1u l=0.45u        ; clamps, off while HEN is high
XMO2 out1 henl GND GND sg13_hv_nmos w=1u l=0.45u

* ---- follower amplifier ----
XMA1 tail pb VDDHV VDDHV sg13_hv_pmos w=8u l=1u        ; 20 uA tail
XMA2 d1 fb tail VDDHV sg13_hv_pmos w=20u l=1u ng=2     ; pMOS pair for taps up to 1.68 V
XMA3 out1 ref tail VDDHV sg13_hv_pmos w=20u l=1u ng=2
XMA4 d1 d1 GND GND sg13_hv_nmos w=4u l=1u             ; mirror, 1/30 of the output sink
XMA5 out1 d1 GND GND sg13_hv_nmos w=4u l=1u
XMA6 out out1 GND GND sg13_hv_nmos w=120u l=1u ng=12   ; sinks the source plus 100 uA
XMA7 out pb VDDHV VDDHV sg13_hv_pmos w=120u l=1u ng=12 ; 290 uA source, 240 uA at ss_hot for 100 uA out
XCC  out1 out cap_cmim w=55u l=55u                     ; Miller capacitor

* ---- output and sense switches ----
* The amplifier senses VCTRL behind its own switch while PRE is high, and VC1 otherwise,
* so the switch resistance stays inside the loop.
XSP1 out preh VCTRL GND sg13_hv_nmos w=40u l=0.45u ng=4     ; 0.6 kohm worst, limits the step at a load change
XSP2 out prel VCTRL VDDHV sg13_hv_pmos w=40u l=0.45u ng=4
XSP3 out vc1h VC1 GND sg13_hv_nmos w=40u l=0.45u ng=4       ; keeps the C1 pole above the loop's unity gain
XSP4 out vc1l VC1 VDDHV sg13_hv_pmos w=40u l=0.45u ng=4
XSS1 fb preh VCTRL GND sg13_hv_nmos w=1u l=0.45u            ; sense only, carries no current
XSS2 fb prel VCTRL VDDHV sg13_hv_pmos w=1u l=0.45u
XSS3 fb prel VC1 GND sg13_hv_nmos w=1u l=0.45u
XSS4 fb preh VC1 VDDHV sg13_hv_pmos w=1u l=0.45u

* ---- wire loads ----
XWO  out GND cparasitic c=20f                     ; to both output switches
XWF  fb  GND cparasitic c=20f                     ; sense lines from VCTRL and VC1
XWR  ref GND cparasitic c=10f                     ; tap routing

.ends lpf
