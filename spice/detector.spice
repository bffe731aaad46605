.subckt detector inp inn th_hi th_lo clk en evt_hi evt_lo vref vdda vssa

* CLOCK PHASES
* b1 is high in the decision phase and a in reset. The top plates float as b1 rises, the threshold
* switches open three gates later, and the input switches close and the latch resets release three gates
* after that. The high side's tail fires after the slow pair, the low side's once the high side has decided.
XENBP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter, static asleep, L = 0.25 against leakage
XENBN enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable inverter, static asleep
XENP nor_c enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of clk and enb, minimum
XCKP b1 clk nor_c vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of clk and enb, minimum
XCKN b1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of clk and enb, minimum
XENN b1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of clk and enb, minimum
XAP a b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XAN a b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB3P b3 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB3N b3 a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB4P b4 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB4N b4 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB5P b5 b4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB5N b5 b4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB6P b6 b5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XB6N b6 b5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XS1P s1 b6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 um, firing delay for bottom-plate settling at ss_cold, half the gate area of L = 4
XS1N s1 b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 um, firing delay for bottom-plate settling at ss_cold, half the gate area of L = 4
XS2P s2 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 um, firing delay for bottom-plate settling at ss_cold, half the gate area of L = 4
XS2N s2 s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 2 um, firing delay for bottom-plate settling at ss_cold, half the gate area of L = 4
XINP1 nor_i a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XINP2 phi_i b6 nor_i vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XINN1 phi_i a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XINN2 phi_i b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBIP phi_ib phi_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the PMOS gates of four switches off, slowly enough; L = 0.25 against leakage
XBIN phi_ib phi_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the PMOS gates of four switches
XTHP1 nor_t phi_i vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XTHP2 phi_t b3 nor_t vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XTHN1 phi_t phi_i vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XTHN2 phi_t b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XBTP phi_tb phi_t vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the PMOS gates of four switches off, slowly enough; L = 0.25 against leakage
XBTN phi_tb phi_t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the PMOS gates of four switches
XFIP1 nor_f a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFIP2 phi_e s2 nor_f vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFIN1 phi_e a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFIN2 phi_e s2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
* The latch resets release two slow stages before the tails fire, so their release charge has settled.
XRSP1 nor_reset a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XRSP2 phi_reset b6 nor_reset vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XRSN1 phi_reset a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XRSN2 phi_reset b6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
* The low side's tail waits until the high side has decided, so that neither comparator's kickback lands on
* the shared threshold pins while the other is still integrating. Each side's tail is then cut, so the pair's
* channel and drains are not discharged further once the SR latch has the decision. A done latch holds the
* cut: driven straight from the output inverters, it settled half on near the trip at ss_cold and left the
* SR latch between levels.
XDNP1 xdn1 hsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNP2 xdn2 hsb xdn1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNP3 high_done_b high_done xdn2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNN1 high_done_b hsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNN2 high_done_b hsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNN3 high_done_b high_done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the high side's outputs and its done latch, minimum
XDNQP1 xdnq high_done_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XDNQP2 high_done a xdnq vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XDNQN1 high_done high_done_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XDNQN2 high_done a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XFLP1 nor_low a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFLP2 phi_low high_done_b nor_low vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFLN1 phi_low a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XFLN2 phi_low high_done_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR, minimum
XLDP1 xld1 lsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDP2 xld2 lsb xld1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDP3 low_done_b low_done xld2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDN1 low_done_b lsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDN2 low_done_b lsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDN3 low_done_b low_done vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of the low side's outputs and its done latch, minimum
XLDQP1 xldq low_done_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XLDQP2 low_done a xldq vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XLDQN1 low_done low_done_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
XLDQN2 low_done a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ done latch, set by the first output to flip and cleared in reset, minimum
Cwb1 b1 vssa 2f $ wire estimate, four reset gates 40 um apart
Cwi phi_i vssa 3f $ wire estimate, route past four switches
Cwib phi_ib vssa 3f $ wire estimate, route past four switches
Cwt phi_t vssa 3f $ wire estimate, route past four switches
Cwtb phi_tb vssa 3f $ wire estimate, route past four switches
Cwe phi_e vssa 3f $ wire estimate, to the high side's tail
Cwr phi_reset vssa 3f $ wire estimate, eight reset gates on both sides
Cwl phi_low vssa 2f $ wire estimate, to the low side's tail
Cwa a vssa 3f $ wire estimate, to the output inverters of both sides


* BAND CAPACITORS, HIGH SIDE
* A1 and A2 move from th_hi and inn to inp and th_lo, and B1 and B2 from inp and th_lo to th_hi and inn,
* so the tops of A and B move apart by twice the input beyond the band. At the trip neither top moves, and
* the pair's kickback returns through switches whose levels differ only by the thresholds' mean offset.
XHCA1 hta hba1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XHSA1TN hba1 phi_t th_hi vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSA1TP hba1 phi_tb th_hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSA1IN hba1 phi_i inp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XHSA1IP hba1 phi_ib inp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XHCA2 hta hba2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XHSA2TN hba2 phi_t inn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSA2TP hba2 phi_tb inn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSA2IN hba2 phi_i th_lo vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XHSA2IP hba2 phi_ib th_lo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XHCB1 htb hbb1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XHSB1TN hbb1 phi_t inp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSB1TP hbb1 phi_tb inp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSB1IN hbb1 phi_i th_hi vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XHSB1IP hbb1 phi_ib th_hi vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XHCB2 htb hbb2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XHSB2TN hbb2 phi_t th_lo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSB2TP hbb2 phi_tb th_lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XHSB2IN hbb2 phi_i inn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XHSB2IP hbb2 phi_ib inn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XHVA hta b1 vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, resets a top plate to vref, off before the bottoms move
Cwhta hta vssa 3f $ wire estimate, top plate across 6 um plates to the pair
XHVB htb b1 vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, resets a top plate to vref, off before the bottoms move
Cwhtb htb vssa 3f $ wire estimate, top plate across 6 um plates to the pair

* BAND CAPACITORS, LOW SIDE
* As on the high side with inp and inn exchanged.
XLCA1 lta lba1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XLSA1TN lba1 phi_t th_hi vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSA1TP lba1 phi_tb th_hi vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSA1IN lba1 phi_i inn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XLSA1IP lba1 phi_ib inn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XLCA2 lta lba2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XLSA2TN lba2 phi_t inp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSA2TP lba2 phi_tb inp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSA2IN lba2 phi_i th_lo vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XLSA2IP lba2 phi_ib th_lo vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XLCB1 ltb lbb1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XLSB1TN lbb1 phi_t inn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSB1TP lbb1 phi_tb inn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSB1IN lbb1 phi_i th_hi vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XLSB1IP lbb1 phi_ib th_hi vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XLCB2 ltb lbb2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 $ about 75 fF, two a top plate against the 8 x 2 um pair's gate
XLSB2TN lbb2 phi_t th_lo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSB2TP lbb2 phi_tb th_lo vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, reset-phase switch
XLSB2IN lbb2 phi_i inp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, decision-phase switch, wide so the kickback meets low resistance on A and B
XLSB2IP lbb2 phi_ib inp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, decision-phase switch, wide for the upper levels at ss_cold
XLVA lta b1 vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, resets a top plate to vref, off before the bottoms move
Cwlta lta vssa 3f $ wire estimate, top plate across 6 um plates to the pair
XLVB ltb b1 vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, resets a top plate to vref, off before the bottoms move
Cwltb ltb vssa 3f $ wire estimate, top plate across 6 um plates to the pair

* STRONGARM AND SR LATCH, HIGH SIDE
XHFIRE htail phi_e hcut vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked tail switch, minimum gate load on the firing phase
XHCUT hcut high_done_b hsink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the tail once the side has decided
XHTAIL hsink vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail so the kickback is slow, gate on vdda so its channel charge stays put
XHINA hp1 hta htail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, 16 um2 for about 1 mV of spread at the pins
XHINB hp2 htb htail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, 16 um2 for about 1 mV of spread at the pins
XHNA hon hop hp1 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, 2 um2 against their share of the spread
XHNB hop hon hp2 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, 2 um2 against their share of the spread
XHPA hon hop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, 1 um2
XHPB hop hon vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, 1 um2
XHRA hon phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum, released early
XHRB hop phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum, released early
XHRC hp1 phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets a drain of the pair, long so both drains are left equal
XHRD hp2 phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets a drain of the pair, long so both drains are left equal
XHOAP hsa hon vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes, L = 0.25 against leakage and crowbar current asleep
XHOAN hsa hon hxa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes
XHOAG hxa hsan vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the inverter's output is high, so a latch node left part-way down draws no crowbar current
XHOAFP hsan hsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum, L = 0.25 against leakage
XHOAFN hsan hsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XHOAR hxa a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in reset, so the inverter can return low
XHOBP hsb hop vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes, L = 0.25 against leakage and crowbar current asleep
XHOBN hsb hop hxb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes
XHOBG hxb hsbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the inverter's output is high, so a latch node left part-way down draws no crowbar current
XHOBFP hsbn hsb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum, L = 0.25 against leakage
XHOBFN hsbn hsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XHOBR hxb a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in reset, so the inverter can return low
XHQP1 hq1 hsb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQP2 evt_hi hqb hq1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQN1 evt_hi hsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQN2 evt_hi hqb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQBP1 hq2 hsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQBP2 hqb evt_hi hq2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQBN1 hqb hsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XHQBN2 hqb evt_hi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
Cwhon hon vssa 1f $ wire estimate, latch node
Cwhop hop vssa 1f $ wire estimate, latch node

* STRONGARM AND SR LATCH, LOW SIDE
XLFIRE ltail phi_low lcut vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked tail switch, minimum gate load on the firing phase
XLCUT lcut low_done_b lsink vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the tail once the side has decided
XLTAIL lsink vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail so the kickback is slow, gate on vdda so its channel charge stays put
XLINA lp1 lta ltail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, 16 um2 for about 1 mV of spread at the pins
XLINB lp2 ltb ltail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, 16 um2 for about 1 mV of spread at the pins
XLNA lon lop lp1 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, 2 um2 against their share of the spread
XLNB lop lon lp2 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS, 2 um2 against their share of the spread
XLPA lon lop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, 1 um2
XLPB lop lon vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS, 1 um2
XLRA lon phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum, released early
XLRB lop phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum, released early
XLRC lp1 phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets a drain of the pair, long so both drains are left equal
XLRD lp2 phi_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets a drain of the pair, long so both drains are left equal
XLOAP lsa lon vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes, L = 0.25 against leakage and crowbar current asleep
XLOAN lsa lon lxa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes
XLOAG lxa lsan vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the inverter's output is high, so a latch node left part-way down draws no crowbar current
XLOAFP lsan lsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum, L = 0.25 against leakage
XLOAFN lsan lsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XLOAR lxa a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in reset, so the inverter can return low
XLOBP lsb lop vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes, L = 0.25 against leakage and crowbar current asleep
XLOBN lsb lop lxb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, equal loads on both latch nodes
XLOBG lxb lsbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the inverter's output is high, so a latch node left part-way down draws no crowbar current
XLOBFP lsbn lsb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum, L = 0.25 against leakage
XLOBFN lsbn lsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback inverter, minimum
XLOBR lxb a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in reset, so the inverter can return low
XLQP1 lq1 lsb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQP2 evt_lo lqb lq1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQN1 evt_lo lsb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQN2 evt_lo lqb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQBP1 lq2 lsa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQBP2 lqb evt_lo lq2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQBN1 lqb lsa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
XLQBN2 lqb evt_lo vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR latch NOR, minimum
Cwlon lon vssa 1f $ wire estimate, latch node
Cwlop lop vssa 1f $ wire estimate, latch node

.ends detector
