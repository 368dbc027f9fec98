* ============================================================================
* comp_hi.sp  StrongARM comparator with NMOS input and SR latch
* ============================================================================
* out goes high when inp > inn at the strobe (clk high) and holds until the
* next strobe. Inputs sit near vth_hi (1.4/1.8 avdd), so the NMOS pair has
* over 1 V of gate drive even at ss, 0 C, 1.71 V.

.subckt comp_hi inp inn clk out avdd avss

* tail and input pair
XMT   tail clk  avss avss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong tail, fast regeneration
XMI1  x1   inp  tail avss sky130_fd_pr__nfet_01v8 w=4   l=0.6  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.4 um2 for 3 mV of sigma(Vth), half the comparator's offset budget
XMI2  x2   inn  tail avss sky130_fd_pr__nfet_01v8 w=4   l=0.6  ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
XMN1  outn outp x1   avss sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ refers half its offset to the input, so it takes the pair's 0.6 um2 x 4 less half
XMN2  outp outn x2   avss sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMN1
XMP1  outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as wide as the NMOS: the latch restores outputs to avdd
XMP2  outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMP1

* precharge while clk is low
XMR1  outn clk  avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ precharge within 0.5 us needs only a small device
XMR2  outp clk  avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XMR1
XMR3  x1   clk  avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ resets x1 so no charge carries to the next strobe
XMR4  x2   clk  avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches XMR3

* output buffers
* Equal loads on both halves, so the latch's state cannot bias the decision.
XMSP set  outn avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on outn
XMSN set  outn avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ equal small load on outn
XMRP clr  outp avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal small load on outp
XMRN clr  outp avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ equal small load on outp

* NOR latch, set when inp won, cleared when inn won
XMA1  out  clr  pa   avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum latch, drives only the bridge
XMA2  pa   outb avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum latch
XMA3  out  clr  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMA4  out  outb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB1  outb set  pb   avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum latch
XMB2  pb   out  avdd avdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum latch
XMB3  outb set  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch
XMB4  outb out  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum latch

.ends comp_hi
