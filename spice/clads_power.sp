* clads_power

.subckt clads_power SLP VOK VDDP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLA0 WWLA1 WWLA2 WWLA3 WWLA4 WWLA5 WWLA6 WWLA7 WWLA8 WWLA9 WWLA10 WWLA11 WWLA12 WWLA13 WWLA14 WWLA15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ VDD VSS

* INPUT BUFFER
XPS1 sleep_n SLP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNS1 sleep_n SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPS2 sleep sleep_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XNS2 sleep sleep_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPS3 off_n sleep VDD VDD sg13_lv_pmos w=2u l=0.13u
XNS3 off_n sleep VSS VSS sg13_lv_nmos w=1u l=0.13u
XPS4 off off_n VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; header gate, about 60 fF
XNS4 off off_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* HEADER
XPH VDDP off VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20 ; VDDP to 90% in 1.1 ns at ss, 0.55 uA off at ff 125 C
XND VDDP off VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; defines the collapsed rail, not the wake
XCD VDDP VSS cap_cmim w=26u l=26u                     ; 1 pF, holds VDDP through the refresh of all word lines

* VOK DETECTOR
* VOK trips where 2/3 of VDDP meets 3/5 of VDD, at 90% of VDD. Both taps sit near 0.6 VDD, where an
* NMOS pair works at 1.08 V, and the pair's offset reaches VDDP multiplied by only 1.5.
* When enabled the VDD divider starts at VDD, so VOK can come late but never early.
* The VDD foot switch has 0.75 times the width of the VDDP one, so both taps shift alike with their
* resistance. Both dividers are gated off in sleep and once VOK is latched, so the detector draws
* no static current.
XRP1 VDDP vp VSS rhigh w=8u l=6u               ; 1.0 kOhm, 0.7% sigma, trip sigma 0.6% of VDD
XRP2 vp dp2 VSS rhigh w=8u l=6u
XRP3 dp2 dps VSS rhigh w=8u l=6u
XNPS dps en VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XRD1 VDD dd1 VSS rhigh w=8u l=6u
XRD2 dd1 vn VSS rhigh w=8u l=6u
XRD3 vn dd3 VSS rhigh w=8u l=6u
XRD4 dd3 dd4 VSS rhigh w=8u l=6u
XRD5 dd4 dds VSS rhigh w=8u l=6u
XNDS dds en VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6

* Disabled and awake, both taps float up to the supply and the pair would conduct from the
* mirror through the tail into XNR, so the mirror's supply switch opens as well.
XNT tail en VSS VSS sg13_lv_nmos w=1u l=1u       ; current-limiting tail switch
XN1 mirror vp tail VSS sg13_lv_nmos w=4u l=1u    ; 2.8 mV sigma for the pair
XN2 cmp vn tail VSS sg13_lv_nmos w=4u l=1u
XPT top en_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XP1 mirror mirror top VDD sg13_lv_pmos w=4u l=0.5u
XP2 cmp mirror top VDD sg13_lv_pmos w=4u l=0.5u
XNR cmp en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; holds the output low until enabled

XPC1 cmp_n cmp VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC1 cmp_n cmp VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPC2 set cmp_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC2 set cmp_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VOK LATCH
* Set by the detector and reset by SLP, so a VDDP droop during refresh cannot re-engage the clamps.
XPL1 ok_n_s set VDD VDD sg13_lv_pmos w=1u l=0.13u
XPL2 ok_n ok ok_n_s VDD sg13_lv_pmos w=1u l=0.13u
XNL1 ok_n set VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNL2 ok_n ok VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPL3 ok_s sleep VDD VDD sg13_lv_pmos w=1u l=0.13u
XPL4 ok ok_n ok_s VDD sg13_lv_pmos w=1u l=0.13u
XNL3 ok sleep VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNL4 ok ok_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XPE1 en_s sleep VDD VDD sg13_lv_pmos w=1u l=0.13u
XPE2 en ok en_s VDD sg13_lv_pmos w=1u l=0.13u
XNE1 en sleep VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNE2 en ok VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPE3 en_n en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNE3 en_n en VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XPO VOK ok_n VDD VDD sg13_lv_pmos w=2u l=0.13u ; sequencer input and wire
XNO VOK ok_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* CLAMP CONTROL
XPK1 clamp sleep_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XPK2 clamp ok VDD VDD sg13_lv_pmos w=2u l=0.13u
XNK1 clamp ok clamp_s VSS sg13_lv_nmos w=2u l=0.13u ; 48 clamp gates, about 25 fF
XNK2 clamp_s sleep_n VSS VSS sg13_lv_nmos w=2u l=0.13u
XPK3 clamp_n clamp VDD VDD sg13_lv_pmos w=2u l=0.13u ; 16 clamp gates
XNK3 clamp_n clamp VSS VSS sg13_lv_nmos w=1u l=0.13u

* WORD LINE CLAMPS
XCW0 WL0 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW1 WL1 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW2 WL2 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW3 WL3 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW4 WL4 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW5 WL5 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW6 WL6 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW7 WL7 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW8 WL8 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW9 WL9 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW10 WL10 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW11 WL11 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW12 WL12 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW13 WL13 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW14 WL14 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW15 WL15 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WWLA CLAMPS
XCA0 WWLA0 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA1 WWLA1 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA2 WWLA2 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA3 WWLA3 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA4 WWLA4 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA5 WWLA5 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA6 WWLA6 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA7 WWLA7 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA8 WWLA8 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA9 WWLA9 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA10 WWLA10 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA11 WWLA11 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA12 WWLA12 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA13 WWLA13 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA14 WWLA14 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCA15 WWLA15 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WWLB CLAMPS
XCB0 WWLB0 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB1 WWLB1 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB2 WWLB2 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB3 WWLB3 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB4 WWLB4 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB5 WWLB5 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB6 WWLB6 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB7 WWLB7 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB8 WWLB8 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB9 WWLB9 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB10 WWLB10 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB11 WWLB11 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB12 WWLB12 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB13 WWLB13 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB14 WWLB14 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB15 WWLB15 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* VVSS CLAMPS
XCV0 VVSS0 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV1 VVSS1 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV2 VVSS2 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV3 VVSS3 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV4 VVSS4 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV5 VVSS5 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV6 VVSS6 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV7 VVSS7 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV8 VVSS8 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV9 VVSS9 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV10 VVSS10 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV11 VVSS11 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV12 VVSS12 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV13 VVSS13 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV14 VVSS14 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCV15 VVSS15 clamp_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends clads_power
