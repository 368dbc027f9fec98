* ============================================================================
* comp_lo.sp  StrongARM comparator with low-Vt PMOS input and SR latch
* ============================================================================
* out goes high when inp > inn at the strobe (clk high) and holds until the
* next strobe. Inputs sit near vth_lo (0.4/1.8 avdd), below an NMOS pair's
* reach at ss, 0 C, so the pair is PMOS and the stage is the mirror image of
* comp_hi: outputs precharge low and the latch is built from NAND gates.

.subckt comp_lo inp inn clk out avdd avss

* local strobe inversion
XMCP  clkb clk  avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local clock inverter, 2:1 for equal edges
XMCN  clkb clk  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ local clock inverter

* tail and input pair
XMT   tail clkb avdd avdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS tail sized 2x for its lower mobility
XMI1  x1   inp  tail avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps 0.9 V of overdrive at 0.38 V input, ss, 0 C; small gate charge limits kickback
XMI2  x2   inn  tail avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pair
XMP1  outa outb x1   avdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS pair regenerates from the x nodes, 2 um for its lower mobility
XMP2  outb outa x2   avdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMP1
XMN1  outa outb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ pulls the losing output back to avss
XMN2  outb outa avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XMN1

* discharge while clk is low
XMR1  outa clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ discharge within 0.5 us needs only a small device
XMR2  outb clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XMR1
XMR3  x1   clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ resets x1 so no charge carries to the next strobe
XMR4  x2   clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XMR3

* output buffers
* Equal loads on both halves, so the latch's state cannot bias the decision.
XMSP setb outb avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on outb
XMSN setb outb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ equal small load on outb
XMRP clrb outa avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on outa
XMRN clrb outa avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ equal small load on outa

* NAND latch, set when inp won, cleared when inn won
XMA1  out  setb avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch, drives only the bridge
XMA2  out  outc avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMA3  out  setb na   avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMA4  na   outc avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB1  outc clrb avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB2  outc out  avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB3  outc clrb nb   avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB4  nb   out  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch

.ends comp_lo
