* ------------------------------------------------------------------------------
* outbuf.spice  CML output buffer for 50 fF loads
* ------------------------------------------------------------------------------
.subckt outbuf INP INN OUTP OUTN IB VDD GND
XM4 IB    IB    GND  GND sg13_lv_nmos w=2u   l=0.26u ng=1    ; 50 uA reference
XM3 tail  IB    GND  GND sg13_lv_nmos w=100u l=0.26u ng=25   ; x50, 2.2 mA at 0.3 V headroom
XQ1 OUTN  INP   tail GND npn13G2 Nx=2                        ; HBT pair, full switching from 0.3 V input
XQ2 OUTP  INN   tail GND npn13G2 Nx=2
XR1 VDD   OUTP  GND      rppd w=4u l=2.2u                    ; 160 ohm, 0.8 Vpp differential
XR2 VDD   OUTN  GND      rppd w=4u l=2.2u
.ends outbuf
