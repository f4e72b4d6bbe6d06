* ==============================================================================
* fixture.inc    Hoonel bench surroundings: sources, pins and ADC sampler
* ==============================================================================

* bench controls
.param code=15 sel=0 reset_hold=1 ramp=0 sample_from=0
* strobe: first rising edge at strobe_at, high for strobe_high, every strobe_period
.param strobe_at=10 strobe_high=0.5m strobe_period=2m
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supplies and references
* supply: with ramp=1 a 100 us ramp from 0, with a corner every 1 us so that the
* integrator cannot step across the span where the devices turn on (a 50 us step
* there ended in 'timestep too small' at slow_cold, doc/notes/startup-ramp-step.md);
* the lines between the markers are typed out by benches/scripts/ramp_pwl.py
* ramp_pwl.py begin
.if (ramp == 1)
Vdd    vdd  0    PWL(
+ 0 0 1u {vdd*0.01} 2u {vdd*0.02} 3u {vdd*0.03} 4u {vdd*0.04} 5u {vdd*0.05}
+ 6u {vdd*0.06} 7u {vdd*0.07} 8u {vdd*0.08} 9u {vdd*0.09} 10u {vdd*0.10} 11u {vdd*0.11}
+ 12u {vdd*0.12} 13u {vdd*0.13} 14u {vdd*0.14} 15u {vdd*0.15} 16u {vdd*0.16} 17u {vdd*0.17}
+ 18u {vdd*0.18} 19u {vdd*0.19} 20u {vdd*0.20} 21u {vdd*0.21} 22u {vdd*0.22} 23u {vdd*0.23}
+ 24u {vdd*0.24} 25u {vdd*0.25} 26u {vdd*0.26} 27u {vdd*0.27} 28u {vdd*0.28} 29u {vdd*0.29}
+ 30u {vdd*0.30} 31u {vdd*0.31} 32u {vdd*0.32} 33u {vdd*0.33} 34u {vdd*0.34} 35u {vdd*0.35}
+ 36u {vdd*0.36} 37u {vdd*0.37} 38u {vdd*0.38} 39u {vdd*0.39} 40u {vdd*0.40} 41u {vdd*0.41}
+ 42u {vdd*0.42} 43u {vdd*0.43} 44u {vdd*0.44} 45u {vdd*0.45} 46u {vdd*0.46} 47u {vdd*0.47}
+ 48u {vdd*0.48} 49u {vdd*0.49} 50u {vdd*0.50} 51u {vdd*0.51} 52u {vdd*0.52} 53u {vdd*0.53}
+ 54u {vdd*0.54} 55u {vdd*0.55} 56u {vdd*0.56} 57u {vdd*0.57} 58u {vdd*0.58} 59u {vdd*0.59}
+ 60u {vdd*0.60} 61u {vdd*0.61} 62u {vdd*0.62} 63u {vdd*0.63} 64u {vdd*0.64} 65u {vdd*0.65}
+ 66u {vdd*0.66} 67u {vdd*0.67} 68u {vdd*0.68} 69u {vdd*0.69} 70u {vdd*0.70} 71u {vdd*0.71}
+ 72u {vdd*0.72} 73u {vdd*0.73} 74u {vdd*0.74} 75u {vdd*0.75} 76u {vdd*0.76} 77u {vdd*0.77}
+ 78u {vdd*0.78} 79u {vdd*0.79} 80u {vdd*0.80} 81u {vdd*0.81} 82u {vdd*0.82} 83u {vdd*0.83}
+ 84u {vdd*0.84} 85u {vdd*0.85} 86u {vdd*0.86} 87u {vdd*0.87} 88u {vdd*0.88} 89u {vdd*0.89}
+ 90u {vdd*0.90} 91u {vdd*0.91} 92u {vdd*0.92} 93u {vdd*0.93} 94u {vdd*0.94} 95u {vdd*0.95}
+ 96u {vdd*0.96} 97u {vdd*0.97} 98u {vdd*0.98} 99u {vdd*0.99} 100u {vdd*1.00} 102u {vdd}
+ 104u {vdd} 106u {vdd} 108u {vdd} 110u {vdd} 112u {vdd} 114u {vdd}
+ 116u {vdd} 118u {vdd} 120u {vdd} 122u {vdd} 124u {vdd} 126u {vdd}
+ 128u {vdd} 130u {vdd} 132u {vdd} 134u {vdd} 136u {vdd} 138u {vdd}
+ 140u {vdd} 142u {vdd} 144u {vdd} 146u {vdd} 148u {vdd} 150u {vdd}
+ 152u {vdd} 154u {vdd} 156u {vdd} 158u {vdd} 160u {vdd} 162u {vdd}
+ 164u {vdd} 166u {vdd} 168u {vdd} 170u {vdd} 172u {vdd} 174u {vdd}
+ 176u {vdd} 178u {vdd} 180u {vdd} 182u {vdd} 184u {vdd} 186u {vdd}
+ 188u {vdd} 190u {vdd} 192u {vdd} 194u {vdd} 196u {vdd} 198u {vdd}
+ 200u {vdd} 202u {vdd} 204u {vdd} 206u {vdd} 208u {vdd} 210u {vdd}
+ 212u {vdd} 214u {vdd} 216u {vdd} 218u {vdd} 220u {vdd} 222u {vdd}
+ 224u {vdd} 226u {vdd} 228u {vdd} 230u {vdd} 232u {vdd} 234u {vdd}
+ 236u {vdd} 238u {vdd} 240u {vdd} 242u {vdd} 244u {vdd} 246u {vdd}
+ 248u {vdd} 250u {vdd} 252u {vdd} 254u {vdd} 256u {vdd} 258u {vdd}
+ 260u {vdd} 262u {vdd} 264u {vdd} 266u {vdd} 268u {vdd} 270u {vdd}
+ 272u {vdd} 274u {vdd} 276u {vdd} 278u {vdd} 280u {vdd} 282u {vdd}
+ 284u {vdd} 286u {vdd} 288u {vdd} 290u {vdd} 292u {vdd} 294u {vdd}
+ 296u {vdd} 298u {vdd} 300u {vdd} 302u {vdd} 304u {vdd} 306u {vdd}
+ 308u {vdd} 310u {vdd} 312u {vdd} 314u {vdd} 316u {vdd} 318u {vdd}
+ 320u {vdd} 322u {vdd} 324u {vdd} 326u {vdd} 328u {vdd} 330u {vdd}
+ 332u {vdd} 334u {vdd} 336u {vdd} 338u {vdd} 340u {vdd} 342u {vdd}
+ 344u {vdd} 346u {vdd} 348u {vdd} 350u {vdd} 352u {vdd} 354u {vdd}
+ 356u {vdd} 358u {vdd} 360u {vdd} 362u {vdd} 364u {vdd} 366u {vdd}
+ 368u {vdd} 370u {vdd} 372u {vdd} 374u {vdd} 376u {vdd} 378u {vdd}
+ 380u {vdd} 382u {vdd} 384u {vdd} 386u {vdd} 388u {vdd} 390u {vdd}
+ 392u {vdd} 394u {vdd} 396u {vdd} 398u {vdd} 400u {vdd} 402u {vdd}
+ 404u {vdd} 406u {vdd} 408u {vdd} 410u {vdd} 412u {vdd} 414u {vdd}
+ 416u {vdd} 418u {vdd} 420u {vdd} 422u {vdd} 424u {vdd} 426u {vdd}
+ 428u {vdd} 430u {vdd} 432u {vdd} 434u {vdd} 436u {vdd} 438u {vdd}
+ 440u {vdd} 442u {vdd} 444u {vdd} 446u {vdd} 448u {vdd} 450u {vdd}
+ 452u {vdd} 454u {vdd} 456u {vdd} 458u {vdd} 460u {vdd} 462u {vdd}
+ 464u {vdd} 466u {vdd} 468u {vdd} 470u {vdd} 472u {vdd} 474u {vdd}
+ 476u {vdd} 478u {vdd} 480u {vdd} 482u {vdd} 484u {vdd} 486u {vdd}
+ 488u {vdd} 490u {vdd} 492u {vdd} 494u {vdd} 496u {vdd} 498u {vdd}
+ 500u {vdd} 502u {vdd} 504u {vdd} 506u {vdd} 508u {vdd} 510u {vdd}
+ 512u {vdd} 514u {vdd} 516u {vdd} 518u {vdd} 520u {vdd} 522u {vdd}
+ 524u {vdd} 526u {vdd} 528u {vdd} 530u {vdd} 532u {vdd} 534u {vdd}
+ 536u {vdd} 538u {vdd} 540u {vdd} 542u {vdd} 544u {vdd} 546u {vdd}
+ 548u {vdd} 550u {vdd} 552u {vdd} 554u {vdd} 556u {vdd} 558u {vdd}
+ 560u {vdd} 562u {vdd} 564u {vdd} 566u {vdd} 568u {vdd} 570u {vdd}
+ 572u {vdd} 574u {vdd} 576u {vdd} 578u {vdd} 580u {vdd} 582u {vdd}
+ 584u {vdd} 586u {vdd} 588u {vdd} 590u {vdd} 592u {vdd} 594u {vdd}
+ 596u {vdd} 598u {vdd} 600u {vdd} 602u {vdd} 604u {vdd} 606u {vdd}
+ 608u {vdd} 610u {vdd} 612u {vdd} 614u {vdd} 616u {vdd} 618u {vdd}
+ 620u {vdd} 622u {vdd} 624u {vdd} 626u {vdd} 628u {vdd} 630u {vdd}
+ 632u {vdd} 634u {vdd} 636u {vdd} 638u {vdd} 640u {vdd} 642u {vdd}
+ 644u {vdd} 646u {vdd} 648u {vdd} 650u {vdd} 652u {vdd} 654u {vdd}
+ 656u {vdd} 658u {vdd} 660u {vdd} 662u {vdd} 664u {vdd} 666u {vdd}
+ 668u {vdd} 670u {vdd} 672u {vdd} 674u {vdd} 676u {vdd} 678u {vdd}
+ 680u {vdd} 682u {vdd} 684u {vdd} 686u {vdd} 688u {vdd} 690u {vdd}
+ 692u {vdd} 694u {vdd} 696u {vdd} 698u {vdd} 700u {vdd} 702u {vdd}
+ 704u {vdd} 706u {vdd} 708u {vdd} 710u {vdd} 712u {vdd} 714u {vdd}
+ 716u {vdd} 718u {vdd} 720u {vdd} 722u {vdd} 724u {vdd} 726u {vdd}
+ 728u {vdd} 730u {vdd} 732u {vdd} 734u {vdd} 736u {vdd} 738u {vdd}
+ 740u {vdd} 742u {vdd} 744u {vdd} 746u {vdd} 748u {vdd} 750u {vdd}
+ 752u {vdd} 754u {vdd} 756u {vdd} 758u {vdd} 760u {vdd} 762u {vdd}
+ 764u {vdd} 766u {vdd} 768u {vdd} 770u {vdd} 772u {vdd} 774u {vdd}
+ 776u {vdd} 778u {vdd} 780u {vdd} 782u {vdd} 784u {vdd} 786u {vdd}
+ 788u {vdd} 790u {vdd} 792u {vdd} 794u {vdd} 796u {vdd} 798u {vdd}
+ 800u {vdd} 802u {vdd} 804u {vdd} 806u {vdd} 808u {vdd} 810u {vdd}
+ 812u {vdd} 814u {vdd} 816u {vdd} 818u {vdd} 820u {vdd} 822u {vdd}
+ 824u {vdd} 826u {vdd} 828u {vdd} 830u {vdd} 832u {vdd} 834u {vdd}
+ 836u {vdd} 838u {vdd} 840u {vdd} 842u {vdd} 844u {vdd} 846u {vdd}
+ 848u {vdd} 850u {vdd} 852u {vdd} 854u {vdd} 856u {vdd} 858u {vdd}
+ 860u {vdd} 862u {vdd} 864u {vdd} 866u {vdd} 868u {vdd} 870u {vdd}
+ 872u {vdd} 874u {vdd} 876u {vdd} 878u {vdd} 880u {vdd} 882u {vdd}
+ 884u {vdd} 886u {vdd} 888u {vdd} 890u {vdd} 892u {vdd} 894u {vdd}
+ 896u {vdd} 898u {vdd} 900u {vdd} 902u {vdd} 904u {vdd} 906u {vdd}
+ 908u {vdd} 910u {vdd} 912u {vdd} 914u {vdd} 916u {vdd} 918u {vdd}
+ 920u {vdd} 922u {vdd} 924u {vdd} 926u {vdd} 928u {vdd} 930u {vdd}
+ 932u {vdd} 934u {vdd} 936u {vdd} 938u {vdd} 940u {vdd} 942u {vdd}
+ 944u {vdd} 946u {vdd} 948u {vdd} 950u {vdd} 952u {vdd} 954u {vdd}
+ 956u {vdd} 958u {vdd} 960u {vdd} 962u {vdd} 964u {vdd} 966u {vdd}
+ 968u {vdd} 970u {vdd} 972u {vdd} 974u {vdd} 976u {vdd} 978u {vdd}
+ 980u {vdd} 982u {vdd} 984u {vdd} 986u {vdd} 988u {vdd} 990u {vdd}
+ 992u {vdd} 994u {vdd} 996u {vdd} 998u {vdd} 1000u {vdd})
.else
Vdd    vdd  0    {vdd}
.endif
* ramp_pwl.py end

* With ramp=1 the SoC's references, pins and clocks come up with the supply:
* each is scaled by rampn, the supply's fraction of its final value, so at t = 0
* every node of the circuit sits at 0 V. With ramp=0, rampn is 1 and carries no
* small signal from vdd.
* Vscale is an independent source, so ngspice's source stepping scales the
* pins and iref with the supply. Without it the B sources held iref and the
* trim pins at full value while vdd stepped up from zero, and source stepping
* stalled at tt.
Vscale scale 0    1
Bramp  rampn 0    V = v(scale) * (1 - {ramp} + {ramp} * min(1, max(0, v(vdd) / {vdd})))
Vcm    cm   cmr  {0.45*(1-ramp)}
Bcm    cmr  0    V = {0.45*ramp} * v(rampn)
Biref  vdd  iref I = {10n*(temper+273.15)/300.15} * v(rampn)

* amplifier output model: 1 pF and a noiseless 100 kOhm
Csrc   src  0    1p
Rsrc   src  vin  100k noisy=0

* static pins through 1 kOhm
Bt4    t4s  0    V = {b4*vdd} * v(rampn)
Bt3    t3s  0    V = {b3*vdd} * v(rampn)
Bt2    t2s  0    V = {b2*vdd} * v(rampn)
Bt1    t1s  0    V = {b1*vdd} * v(rampn)
Bt0    t0s  0    V = {b0*vdd} * v(rampn)
Bsel   sels 0    V = {sel*vdd} * v(rampn)
Rt4    t4s  trim4 1k
Rt3    t3s  trim3 1k
Rt2    t2s  trim2 1k
Rt1    t1s  trim1 1k
Rt0    t0s  trim0 1k
Rsel   sels sel60 1k

* test-mode pins: reset released after 20 us with 10 ns edges unless held, and
* during a supply ramp 20 us after the ramp ends, as a power-on reset would
Vrst   rstr 0    PWL(0 0 {20u+100u*ramp} 0 {20.01u+100u*ramp} {vdd*(1-reset_hold)})
Vstb   stbr 0    PULSE(0 {vdd} {strobe_at} 1u 1u {strobe_high} {strobe_period})
Brst   rsts 0    V = v(rstr) * v(rampn)
Bstb   stbs 0    V = v(stbr) * v(rampn)
Rrst   rsts rst_n  1k
Rstb   stbs strobe 1k

* test bus pin held by the tester
Vatb   atb  atbr {0.6*(1-ramp)}
Batb   atbr 0    V = {0.6*ramp} * v(rampn)

* ADC sampler: kit transmission gate onto 2 pF, reset to vss between tracks
* The switches are sized for the 1 kS/s rate: about 60 kOhm on, so 2 pF settles
* in about 1 us of the 0.5 ms track. Wider switches change no settled sample but
* make the charge sharing a 10 ns event that costs a fifth of the transient time.
* Before sample_from the sampler tracks out without a hold or a reset.
Vphi   phir  0   PULSE({vdd} 0 {sample_from+0.5m} 1u 1u 0.498m 1m)
Vphib  phibr 0   PULSE(0 {vdd} {sample_from+0.5m} 1u 1u 0.498m 1m)
Vrsp   rspr  0   PULSE(0 {vdd} {sample_from+0.505m} 1u 1u 0.488m 1m)
Bphi   phis  0   V = v(phir) * v(rampn)
Bphib  phibs 0   V = v(phibr) * v(rampn)
Brsp   rsps  0   V = v(rspr) * v(rampn)
Rphi   phis  phi  1k
Rphib  phibs phib 1k
Rrsp   rsps  rsp  1k
XTn    out  phi  samp  0   sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTp    out  phib samp  vdd sg13_lv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XRs    samp rsp  0     0   sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCs    samp 0    cap_cmim w=36.5u l=36.5u

* device under test
Xdut   vdd 0 vin cm iref out atb trim4 trim3 trim2 trim1 trim0 sel60 rst_n strobe hoonel
