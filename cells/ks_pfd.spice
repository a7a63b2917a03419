.subckt ks_pfd REFCK DIVCK DZSEL RST UP UPB DN DNB VDD VSS
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf (W total, um)

* REFERENCE FLOP
* Edge-set flop with D tied high: AU is precharged while REFCK is low and BU falls on the
* rising edge. AU and AU1 float for part of the cycle; at ff the REFCK and CLEAR edges pushed
* them past the rails, so each carries a small MIM
XA1 AU1 REFCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XA2 AU CLEAR AU1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no precharge in reset
XCA1 AU1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick absorber
XA3 AU CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XCA AU VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick absorber
XA4 BU AU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds BU high after reset
XA5 BU AU BU1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate
XA6 BU1 REFCK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate, clock
* An error longer than the clock's high time resets the flop with the clock low: the stack then
* floated and AU's fall kicked BU below ground (2.09 V at ff), so QU holds the stack while set
XA10 BU1 QU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack against REFCK's fall
XA7 QU BU VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output
XA8 QU BU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output
* Edges on AU and on the gates that BU drives couple into BU while it floats high, so BU
* gets a keeper
XA9 BU QU VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ clamps the kick

* DIVIDER FLOP
XB1 AD1 DIVCK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XB2 AD CLEAR AD1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no precharge in reset
XCB1 AD1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick absorber
XB3 AD CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset
XCB AD VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick absorber
XB4 BD AD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds BD high after reset
XB5 BD AD BD1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate
XB6 BD1 DIVCK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluate, clock
XB10 BD1 QD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack against DIVCK's fall
XB7 QD BD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output
XB8 QD BD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output
XB9 BD QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ clamps the kick

* RESET THROUGH DELAY
XR1 RS1 BU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both set, series pull-up
XR2 RS0 BD RS1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both set, series pull-up
XR3 RS0 BU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ both set
XR4 RS0 BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ both set
XCS RS0 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kick absorber, adds reset delay
* RST clears and holds both flops while the dividers are held
XR5 RS2 RS0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset delay, nor
XR9 RSB RST RS2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ external reset, nor
XR6 RSB RS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset delay, nor
XR10 RSB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ external reset, nor
XR7 CLEAR RSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset driver
XR8 CLEAR RSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset driver
XCR CLEAR VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ absorbs the driver's Miller kick

* NET ERROR, ACTIVE LOW
* Each error gate takes the other flop's output through one more inverter, so that in reset
* the own output has fallen before the complement rises and the gate does not glitch
* The error gates' pull-ups are small so that EUB and EDB rise slowly: a fast rise at the end of
* a pulse released the C-element stack's charge into ZU and ZD (2.05 V at ff)
XE1 QUB QU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement
XE2 QUB QU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
XE3 QDB QD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement
XE4 QDB QD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement
* The flop outputs' fast rise kicked QUB and QDB to 1.98 V at ff through the complements' gates
XCQU QUB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ kick absorber
XCQD QDB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ kick absorber
XE5 EUB QU VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ QU without QD, slow rise
XE6 EUB QDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ QU without QD, slow rise
XE7 EUB QU EU1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ QU without QD
XE8 EU1 QDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ QU without QD
XE9 EDB QD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ QD without QU, slow rise
XE10 EDB QUB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ QD without QU, slow rise
XE11 EDB QD ED1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ QD without QU
XE12 ED1 QUB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ QD without QU

* DEAD-ZONE DELAY LINE
* Up and down errors never overlap, so both share one line. L0 is high while exactly one flop
* is set. It starts on the set flop's B node, a stage ahead of EUB and EDB, and ends on the other
* flop's Q, so short errors cross the line a stage wide and the narrow tap and the C-element
* reset trim the output back. Glitches shorter than a stage die in the line
* When the second flop sets, its Q device turns off with L0 high and its channel charge lifts L0
* (1.976 V at ff with 5 um Q devices), so the Q devices are small and the B devices wide: the pull-up
* through a B device and both Q devices in parallel is a little stronger than before
XL1 LP1 BU VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ exactly one set, wide
XL2 LP1 BD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ exactly one set, wide
XL3 L0 QU LP1 VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ exactly one set, small: less charge into L0
XL4 L0 QD LP1 VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ exactly one set, small: less charge into L0
XL5 L0 BU LN1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds L0 low in reset, small to spare BU and BD
XL6 LN1 BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds L0 low in reset, small to spare BU and BD
XL7 L0 QU LN2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ exactly one set
XL8 LN2 QD VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ exactly one set
* wide delay: three identical pairs of MIM-loaded inverters, so a pulse leaves as wide as it
* entered; six stages hold the wide margin at ff, where the stages are fastest
XW1 LW1 L0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW2 LW1 L0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC1 LW1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load
XW3 LW2 LW1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW4 LW2 LW1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC2 LW2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load
XW5 LW3 LW2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW6 LW3 LW2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC3 LW3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load
XW7 LW4 LW3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW8 LW4 LW3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC4 LW4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load
XW9 LW5 LW4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW10 LW5 LW4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC5 LW5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load
XW11 LW6 LW5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide delay stage
XW12 LW6 LW5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide delay stage
XC6 LW6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ wide delay load

* ZONE SELECT
* Two tri-state inverters drive LD, the narrow one straight from L0, the wide one from the line end.
* Their enable devices sit next to LD so that the idle one's data toggling cannot reach it
XS1 DZB DZSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ select complement
XS2 DZB DZSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select complement
XS11 DZT DZB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the enables, not DZSEL
XS12 DZT DZB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the enables, not DZSEL
XCZ1 DZB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ static line, kick absorber
XCZ2 DZT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ static line, kick absorber
XS3 LD DZT SN1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow enable
XS4 SN1 L0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow tap
XS5 SN2 L0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow tap
XS6 LD DZB SN2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow enable
XS7 LD DZB SW1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide enable
XS8 SW1 LW6 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide tap
XS9 SW2 LW6 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide tap
XS10 LD DZT SW2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide enable

* UP GATE
* Muller C-element of the error and its delayed copy: it rises only if the error is still
* there when the delayed copy arrives, and falls when the delayed copy ends, so an error
* longer than the zone comes out whole, one zone later. The error device sits on the rail side
* so that the stack is precharged when LD arrives, which keeps the narrow zone short
XU1 ZU1 EUB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ both low
XU2 ZU LD ZU1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ both low
XU3 ZU LD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delayed copy gone
* When LD rises at the end of a passed pulse, the 8 um stack device's gate charge goes into ZU
* while only the keeper holds it (2.02 V at ff with a 1 um keeper). The keeper's pull-up is sized
* to hold ZU at VDD; it only helps ZU rise, and the reset device still wins.
XU4 ZU UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, short gate couples less
XU5 ZU UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds ZU at VDD against LD's kick
XCU ZU VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ kick absorber, small for a short narrow zone
XU6 UPB ZU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement
XU7 UPB ZU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement
XU8 UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ drives the pump's dummy switch
XU9 UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the pump's dummy switch

* DOWN GATE
XD1 ZD1 EDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ both low
XD2 ZD LD ZD1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ both low
XD3 ZD LD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delayed copy gone
XD4 ZD ZDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, short gate couples less
XD5 ZD ZDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds ZD at VDD against LD's kick
XCD ZD VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ kick absorber, small for a short narrow zone
XD6 ZDB ZD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement
XD7 ZDB ZD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ complement
XD8 DN ZDB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ true output
XD9 DN ZDB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ true output
XD10 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ drives the pump's dummy switch
XD11 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ drives the pump's dummy switch
.ends ks_pfd
