* ==============================================================================
* fixture.inc    Hoonel bench surroundings: sources, pins and ADC sampler
* ==============================================================================

* bench controls
.param code=15 sel=0 reset_hold=1 ramp=0 sample_from=0
* reference current: with the supply (iref_at = 0), ramping up from iref_at
* (iref_at > 0), at full value before the supply (iref_at < 0), absent (iref_on = 0)
.param iref_on=1 iref_at=0 iref_ramp=100u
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

* reference current, sunk by the IP from the SoC's PTAT source
* Before the supply the source runs from the SoC's own domain, so it follows
* only Vscale, and the current flows through the reference diodes to vss with
* vdd at zero. The lines between the markers are typed out by
* benches/scripts/iref_pwl.py.
* iref_pwl.py begin
.if (iref_at == 0)
Biref  vdd  iref I = {iref_on*10n*(temper+273.15)/300.15} * v(rampn)
.elseif (iref_at < 0)
Biref  vdd  iref I = {iref_on*10n*(temper+273.15)/300.15} * v(scale)
.else
Viref  irefn 0   PWL(
+ 0 0 {iref_at} 0 {iref_at+0.01*iref_ramp} 0.01 {iref_at+0.02*iref_ramp} 0.02 {iref_at+0.03*iref_ramp} 0.03 {iref_at+0.04*iref_ramp} 0.04
+ {iref_at+0.05*iref_ramp} 0.05 {iref_at+0.06*iref_ramp} 0.06 {iref_at+0.07*iref_ramp} 0.07 {iref_at+0.08*iref_ramp} 0.08 {iref_at+0.09*iref_ramp} 0.09 {iref_at+0.10*iref_ramp} 0.10
+ {iref_at+0.11*iref_ramp} 0.11 {iref_at+0.12*iref_ramp} 0.12 {iref_at+0.13*iref_ramp} 0.13 {iref_at+0.14*iref_ramp} 0.14 {iref_at+0.15*iref_ramp} 0.15 {iref_at+0.16*iref_ramp} 0.16
+ {iref_at+0.17*iref_ramp} 0.17 {iref_at+0.18*iref_ramp} 0.18 {iref_at+0.19*iref_ramp} 0.19 {iref_at+0.20*iref_ramp} 0.20 {iref_at+0.21*iref_ramp} 0.21 {iref_at+0.22*iref_ramp} 0.22
+ {iref_at+0.23*iref_ramp} 0.23 {iref_at+0.24*iref_ramp} 0.24 {iref_at+0.25*iref_ramp} 0.25 {iref_at+0.26*iref_ramp} 0.26 {iref_at+0.27*iref_ramp} 0.27 {iref_at+0.28*iref_ramp} 0.28
+ {iref_at+0.29*iref_ramp} 0.29 {iref_at+0.30*iref_ramp} 0.30 {iref_at+0.31*iref_ramp} 0.31 {iref_at+0.32*iref_ramp} 0.32 {iref_at+0.33*iref_ramp} 0.33 {iref_at+0.34*iref_ramp} 0.34
+ {iref_at+0.35*iref_ramp} 0.35 {iref_at+0.36*iref_ramp} 0.36 {iref_at+0.37*iref_ramp} 0.37 {iref_at+0.38*iref_ramp} 0.38 {iref_at+0.39*iref_ramp} 0.39 {iref_at+0.40*iref_ramp} 0.40
+ {iref_at+0.41*iref_ramp} 0.41 {iref_at+0.42*iref_ramp} 0.42 {iref_at+0.43*iref_ramp} 0.43 {iref_at+0.44*iref_ramp} 0.44 {iref_at+0.45*iref_ramp} 0.45 {iref_at+0.46*iref_ramp} 0.46
+ {iref_at+0.47*iref_ramp} 0.47 {iref_at+0.48*iref_ramp} 0.48 {iref_at+0.49*iref_ramp} 0.49 {iref_at+0.50*iref_ramp} 0.50 {iref_at+0.51*iref_ramp} 0.51 {iref_at+0.52*iref_ramp} 0.52
+ {iref_at+0.53*iref_ramp} 0.53 {iref_at+0.54*iref_ramp} 0.54 {iref_at+0.55*iref_ramp} 0.55 {iref_at+0.56*iref_ramp} 0.56 {iref_at+0.57*iref_ramp} 0.57 {iref_at+0.58*iref_ramp} 0.58
+ {iref_at+0.59*iref_ramp} 0.59 {iref_at+0.60*iref_ramp} 0.60 {iref_at+0.61*iref_ramp} 0.61 {iref_at+0.62*iref_ramp} 0.62 {iref_at+0.63*iref_ramp} 0.63 {iref_at+0.64*iref_ramp} 0.64
+ {iref_at+0.65*iref_ramp} 0.65 {iref_at+0.66*iref_ramp} 0.66 {iref_at+0.67*iref_ramp} 0.67 {iref_at+0.68*iref_ramp} 0.68 {iref_at+0.69*iref_ramp} 0.69 {iref_at+0.70*iref_ramp} 0.70
+ {iref_at+0.71*iref_ramp} 0.71 {iref_at+0.72*iref_ramp} 0.72 {iref_at+0.73*iref_ramp} 0.73 {iref_at+0.74*iref_ramp} 0.74 {iref_at+0.75*iref_ramp} 0.75 {iref_at+0.76*iref_ramp} 0.76
+ {iref_at+0.77*iref_ramp} 0.77 {iref_at+0.78*iref_ramp} 0.78 {iref_at+0.79*iref_ramp} 0.79 {iref_at+0.80*iref_ramp} 0.80 {iref_at+0.81*iref_ramp} 0.81 {iref_at+0.82*iref_ramp} 0.82
+ {iref_at+0.83*iref_ramp} 0.83 {iref_at+0.84*iref_ramp} 0.84 {iref_at+0.85*iref_ramp} 0.85 {iref_at+0.86*iref_ramp} 0.86 {iref_at+0.87*iref_ramp} 0.87 {iref_at+0.88*iref_ramp} 0.88
+ {iref_at+0.89*iref_ramp} 0.89 {iref_at+0.90*iref_ramp} 0.90 {iref_at+0.91*iref_ramp} 0.91 {iref_at+0.92*iref_ramp} 0.92 {iref_at+0.93*iref_ramp} 0.93 {iref_at+0.94*iref_ramp} 0.94
+ {iref_at+0.95*iref_ramp} 0.95 {iref_at+0.96*iref_ramp} 0.96 {iref_at+0.97*iref_ramp} 0.97 {iref_at+0.98*iref_ramp} 0.98 {iref_at+0.99*iref_ramp} 0.99 {iref_at+1.00*iref_ramp} 1.00
+ {iref_at+iref_ramp+2u} 1 {iref_at+iref_ramp+4u} 1 {iref_at+iref_ramp+6u} 1 {iref_at+iref_ramp+8u} 1 {iref_at+iref_ramp+10u} 1 {iref_at+iref_ramp+12u} 1
+ {iref_at+iref_ramp+14u} 1 {iref_at+iref_ramp+16u} 1 {iref_at+iref_ramp+18u} 1 {iref_at+iref_ramp+20u} 1 {iref_at+iref_ramp+22u} 1 {iref_at+iref_ramp+24u} 1
+ {iref_at+iref_ramp+26u} 1 {iref_at+iref_ramp+28u} 1 {iref_at+iref_ramp+30u} 1 {iref_at+iref_ramp+32u} 1 {iref_at+iref_ramp+34u} 1 {iref_at+iref_ramp+36u} 1
+ {iref_at+iref_ramp+38u} 1 {iref_at+iref_ramp+40u} 1 {iref_at+iref_ramp+42u} 1 {iref_at+iref_ramp+44u} 1 {iref_at+iref_ramp+46u} 1 {iref_at+iref_ramp+48u} 1
+ {iref_at+iref_ramp+50u} 1 {iref_at+iref_ramp+52u} 1 {iref_at+iref_ramp+54u} 1 {iref_at+iref_ramp+56u} 1 {iref_at+iref_ramp+58u} 1 {iref_at+iref_ramp+60u} 1
+ {iref_at+iref_ramp+62u} 1 {iref_at+iref_ramp+64u} 1 {iref_at+iref_ramp+66u} 1 {iref_at+iref_ramp+68u} 1 {iref_at+iref_ramp+70u} 1 {iref_at+iref_ramp+72u} 1
+ {iref_at+iref_ramp+74u} 1 {iref_at+iref_ramp+76u} 1 {iref_at+iref_ramp+78u} 1 {iref_at+iref_ramp+80u} 1 {iref_at+iref_ramp+82u} 1 {iref_at+iref_ramp+84u} 1
+ {iref_at+iref_ramp+86u} 1 {iref_at+iref_ramp+88u} 1 {iref_at+iref_ramp+90u} 1 {iref_at+iref_ramp+92u} 1 {iref_at+iref_ramp+94u} 1 {iref_at+iref_ramp+96u} 1
+ {iref_at+iref_ramp+98u} 1 {iref_at+iref_ramp+100u} 1 {iref_at+iref_ramp+102u} 1 {iref_at+iref_ramp+104u} 1 {iref_at+iref_ramp+106u} 1 {iref_at+iref_ramp+108u} 1
+ {iref_at+iref_ramp+110u} 1 {iref_at+iref_ramp+112u} 1 {iref_at+iref_ramp+114u} 1 {iref_at+iref_ramp+116u} 1 {iref_at+iref_ramp+118u} 1 {iref_at+iref_ramp+120u} 1
+ {iref_at+iref_ramp+122u} 1 {iref_at+iref_ramp+124u} 1 {iref_at+iref_ramp+126u} 1 {iref_at+iref_ramp+128u} 1 {iref_at+iref_ramp+130u} 1 {iref_at+iref_ramp+132u} 1
+ {iref_at+iref_ramp+134u} 1 {iref_at+iref_ramp+136u} 1 {iref_at+iref_ramp+138u} 1 {iref_at+iref_ramp+140u} 1 {iref_at+iref_ramp+142u} 1 {iref_at+iref_ramp+144u} 1
+ {iref_at+iref_ramp+146u} 1 {iref_at+iref_ramp+148u} 1 {iref_at+iref_ramp+150u} 1 {iref_at+iref_ramp+152u} 1 {iref_at+iref_ramp+154u} 1 {iref_at+iref_ramp+156u} 1
+ {iref_at+iref_ramp+158u} 1 {iref_at+iref_ramp+160u} 1 {iref_at+iref_ramp+162u} 1 {iref_at+iref_ramp+164u} 1 {iref_at+iref_ramp+166u} 1 {iref_at+iref_ramp+168u} 1
+ {iref_at+iref_ramp+170u} 1 {iref_at+iref_ramp+172u} 1 {iref_at+iref_ramp+174u} 1 {iref_at+iref_ramp+176u} 1 {iref_at+iref_ramp+178u} 1 {iref_at+iref_ramp+180u} 1
+ {iref_at+iref_ramp+182u} 1 {iref_at+iref_ramp+184u} 1 {iref_at+iref_ramp+186u} 1 {iref_at+iref_ramp+188u} 1 {iref_at+iref_ramp+190u} 1 {iref_at+iref_ramp+192u} 1
+ {iref_at+iref_ramp+194u} 1 {iref_at+iref_ramp+196u} 1 {iref_at+iref_ramp+198u} 1 {iref_at+iref_ramp+200u} 1 {iref_at+iref_ramp+202u} 1 {iref_at+iref_ramp+204u} 1
+ {iref_at+iref_ramp+206u} 1 {iref_at+iref_ramp+208u} 1 {iref_at+iref_ramp+210u} 1 {iref_at+iref_ramp+212u} 1 {iref_at+iref_ramp+214u} 1 {iref_at+iref_ramp+216u} 1
+ {iref_at+iref_ramp+218u} 1 {iref_at+iref_ramp+220u} 1 {iref_at+iref_ramp+222u} 1 {iref_at+iref_ramp+224u} 1 {iref_at+iref_ramp+226u} 1 {iref_at+iref_ramp+228u} 1
+ {iref_at+iref_ramp+230u} 1 {iref_at+iref_ramp+232u} 1 {iref_at+iref_ramp+234u} 1 {iref_at+iref_ramp+236u} 1 {iref_at+iref_ramp+238u} 1 {iref_at+iref_ramp+240u} 1
+ {iref_at+iref_ramp+242u} 1 {iref_at+iref_ramp+244u} 1 {iref_at+iref_ramp+246u} 1 {iref_at+iref_ramp+248u} 1 {iref_at+iref_ramp+250u} 1 {iref_at+iref_ramp+252u} 1
+ {iref_at+iref_ramp+254u} 1 {iref_at+iref_ramp+256u} 1 {iref_at+iref_ramp+258u} 1 {iref_at+iref_ramp+260u} 1 {iref_at+iref_ramp+262u} 1 {iref_at+iref_ramp+264u} 1
+ {iref_at+iref_ramp+266u} 1 {iref_at+iref_ramp+268u} 1 {iref_at+iref_ramp+270u} 1 {iref_at+iref_ramp+272u} 1 {iref_at+iref_ramp+274u} 1 {iref_at+iref_ramp+276u} 1
+ {iref_at+iref_ramp+278u} 1 {iref_at+iref_ramp+280u} 1 {iref_at+iref_ramp+282u} 1 {iref_at+iref_ramp+284u} 1 {iref_at+iref_ramp+286u} 1 {iref_at+iref_ramp+288u} 1
+ {iref_at+iref_ramp+290u} 1 {iref_at+iref_ramp+292u} 1 {iref_at+iref_ramp+294u} 1 {iref_at+iref_ramp+296u} 1 {iref_at+iref_ramp+298u} 1 {iref_at+iref_ramp+300u} 1
+ {iref_at+iref_ramp+302u} 1 {iref_at+iref_ramp+304u} 1 {iref_at+iref_ramp+306u} 1 {iref_at+iref_ramp+308u} 1 {iref_at+iref_ramp+310u} 1 {iref_at+iref_ramp+312u} 1
+ {iref_at+iref_ramp+314u} 1 {iref_at+iref_ramp+316u} 1 {iref_at+iref_ramp+318u} 1 {iref_at+iref_ramp+320u} 1 {iref_at+iref_ramp+322u} 1 {iref_at+iref_ramp+324u} 1
+ {iref_at+iref_ramp+326u} 1 {iref_at+iref_ramp+328u} 1 {iref_at+iref_ramp+330u} 1 {iref_at+iref_ramp+332u} 1 {iref_at+iref_ramp+334u} 1 {iref_at+iref_ramp+336u} 1
+ {iref_at+iref_ramp+338u} 1 {iref_at+iref_ramp+340u} 1 {iref_at+iref_ramp+342u} 1 {iref_at+iref_ramp+344u} 1 {iref_at+iref_ramp+346u} 1 {iref_at+iref_ramp+348u} 1
+ {iref_at+iref_ramp+350u} 1 {iref_at+iref_ramp+352u} 1 {iref_at+iref_ramp+354u} 1 {iref_at+iref_ramp+356u} 1 {iref_at+iref_ramp+358u} 1 {iref_at+iref_ramp+360u} 1
+ {iref_at+iref_ramp+362u} 1 {iref_at+iref_ramp+364u} 1 {iref_at+iref_ramp+366u} 1 {iref_at+iref_ramp+368u} 1 {iref_at+iref_ramp+370u} 1 {iref_at+iref_ramp+372u} 1
+ {iref_at+iref_ramp+374u} 1 {iref_at+iref_ramp+376u} 1 {iref_at+iref_ramp+378u} 1 {iref_at+iref_ramp+380u} 1 {iref_at+iref_ramp+382u} 1 {iref_at+iref_ramp+384u} 1
+ {iref_at+iref_ramp+386u} 1 {iref_at+iref_ramp+388u} 1 {iref_at+iref_ramp+390u} 1 {iref_at+iref_ramp+392u} 1 {iref_at+iref_ramp+394u} 1 {iref_at+iref_ramp+396u} 1
+ {iref_at+iref_ramp+398u} 1 {iref_at+iref_ramp+400u} 1 {iref_at+iref_ramp+402u} 1 {iref_at+iref_ramp+404u} 1 {iref_at+iref_ramp+406u} 1 {iref_at+iref_ramp+408u} 1
+ {iref_at+iref_ramp+410u} 1 {iref_at+iref_ramp+412u} 1 {iref_at+iref_ramp+414u} 1 {iref_at+iref_ramp+416u} 1 {iref_at+iref_ramp+418u} 1 {iref_at+iref_ramp+420u} 1
+ {iref_at+iref_ramp+422u} 1 {iref_at+iref_ramp+424u} 1 {iref_at+iref_ramp+426u} 1 {iref_at+iref_ramp+428u} 1 {iref_at+iref_ramp+430u} 1 {iref_at+iref_ramp+432u} 1
+ {iref_at+iref_ramp+434u} 1 {iref_at+iref_ramp+436u} 1 {iref_at+iref_ramp+438u} 1 {iref_at+iref_ramp+440u} 1 {iref_at+iref_ramp+442u} 1 {iref_at+iref_ramp+444u} 1
+ {iref_at+iref_ramp+446u} 1 {iref_at+iref_ramp+448u} 1 {iref_at+iref_ramp+450u} 1 {iref_at+iref_ramp+452u} 1 {iref_at+iref_ramp+454u} 1 {iref_at+iref_ramp+456u} 1
+ {iref_at+iref_ramp+458u} 1 {iref_at+iref_ramp+460u} 1 {iref_at+iref_ramp+462u} 1 {iref_at+iref_ramp+464u} 1 {iref_at+iref_ramp+466u} 1 {iref_at+iref_ramp+468u} 1
+ {iref_at+iref_ramp+470u} 1 {iref_at+iref_ramp+472u} 1 {iref_at+iref_ramp+474u} 1 {iref_at+iref_ramp+476u} 1 {iref_at+iref_ramp+478u} 1 {iref_at+iref_ramp+480u} 1
+ {iref_at+iref_ramp+482u} 1 {iref_at+iref_ramp+484u} 1 {iref_at+iref_ramp+486u} 1 {iref_at+iref_ramp+488u} 1 {iref_at+iref_ramp+490u} 1 {iref_at+iref_ramp+492u} 1
+ {iref_at+iref_ramp+494u} 1 {iref_at+iref_ramp+496u} 1 {iref_at+iref_ramp+498u} 1 {iref_at+iref_ramp+500u} 1 {iref_at+iref_ramp+502u} 1 {iref_at+iref_ramp+504u} 1
+ {iref_at+iref_ramp+506u} 1 {iref_at+iref_ramp+508u} 1 {iref_at+iref_ramp+510u} 1 {iref_at+iref_ramp+512u} 1 {iref_at+iref_ramp+514u} 1 {iref_at+iref_ramp+516u} 1
+ {iref_at+iref_ramp+518u} 1 {iref_at+iref_ramp+520u} 1 {iref_at+iref_ramp+522u} 1 {iref_at+iref_ramp+524u} 1 {iref_at+iref_ramp+526u} 1 {iref_at+iref_ramp+528u} 1
+ {iref_at+iref_ramp+530u} 1 {iref_at+iref_ramp+532u} 1 {iref_at+iref_ramp+534u} 1 {iref_at+iref_ramp+536u} 1 {iref_at+iref_ramp+538u} 1 {iref_at+iref_ramp+540u} 1
+ {iref_at+iref_ramp+542u} 1 {iref_at+iref_ramp+544u} 1 {iref_at+iref_ramp+546u} 1 {iref_at+iref_ramp+548u} 1 {iref_at+iref_ramp+550u} 1 {iref_at+iref_ramp+552u} 1
+ {iref_at+iref_ramp+554u} 1 {iref_at+iref_ramp+556u} 1 {iref_at+iref_ramp+558u} 1 {iref_at+iref_ramp+560u} 1 {iref_at+iref_ramp+562u} 1 {iref_at+iref_ramp+564u} 1
+ {iref_at+iref_ramp+566u} 1 {iref_at+iref_ramp+568u} 1 {iref_at+iref_ramp+570u} 1 {iref_at+iref_ramp+572u} 1 {iref_at+iref_ramp+574u} 1 {iref_at+iref_ramp+576u} 1
+ {iref_at+iref_ramp+578u} 1 {iref_at+iref_ramp+580u} 1 {iref_at+iref_ramp+582u} 1 {iref_at+iref_ramp+584u} 1 {iref_at+iref_ramp+586u} 1 {iref_at+iref_ramp+588u} 1
+ {iref_at+iref_ramp+590u} 1 {iref_at+iref_ramp+592u} 1 {iref_at+iref_ramp+594u} 1 {iref_at+iref_ramp+596u} 1 {iref_at+iref_ramp+598u} 1 {iref_at+iref_ramp+600u} 1
+ {iref_at+iref_ramp+602u} 1 {iref_at+iref_ramp+604u} 1 {iref_at+iref_ramp+606u} 1 {iref_at+iref_ramp+608u} 1 {iref_at+iref_ramp+610u} 1 {iref_at+iref_ramp+612u} 1
+ {iref_at+iref_ramp+614u} 1 {iref_at+iref_ramp+616u} 1 {iref_at+iref_ramp+618u} 1 {iref_at+iref_ramp+620u} 1 {iref_at+iref_ramp+622u} 1 {iref_at+iref_ramp+624u} 1
+ {iref_at+iref_ramp+626u} 1 {iref_at+iref_ramp+628u} 1 {iref_at+iref_ramp+630u} 1 {iref_at+iref_ramp+632u} 1 {iref_at+iref_ramp+634u} 1 {iref_at+iref_ramp+636u} 1
+ {iref_at+iref_ramp+638u} 1 {iref_at+iref_ramp+640u} 1 {iref_at+iref_ramp+642u} 1 {iref_at+iref_ramp+644u} 1 {iref_at+iref_ramp+646u} 1 {iref_at+iref_ramp+648u} 1
+ {iref_at+iref_ramp+650u} 1 {iref_at+iref_ramp+652u} 1 {iref_at+iref_ramp+654u} 1 {iref_at+iref_ramp+656u} 1 {iref_at+iref_ramp+658u} 1 {iref_at+iref_ramp+660u} 1
+ {iref_at+iref_ramp+662u} 1 {iref_at+iref_ramp+664u} 1 {iref_at+iref_ramp+666u} 1 {iref_at+iref_ramp+668u} 1 {iref_at+iref_ramp+670u} 1 {iref_at+iref_ramp+672u} 1
+ {iref_at+iref_ramp+674u} 1 {iref_at+iref_ramp+676u} 1 {iref_at+iref_ramp+678u} 1 {iref_at+iref_ramp+680u} 1 {iref_at+iref_ramp+682u} 1 {iref_at+iref_ramp+684u} 1
+ {iref_at+iref_ramp+686u} 1 {iref_at+iref_ramp+688u} 1 {iref_at+iref_ramp+690u} 1 {iref_at+iref_ramp+692u} 1 {iref_at+iref_ramp+694u} 1 {iref_at+iref_ramp+696u} 1
+ {iref_at+iref_ramp+698u} 1 {iref_at+iref_ramp+700u} 1 {iref_at+iref_ramp+702u} 1 {iref_at+iref_ramp+704u} 1 {iref_at+iref_ramp+706u} 1 {iref_at+iref_ramp+708u} 1
+ {iref_at+iref_ramp+710u} 1 {iref_at+iref_ramp+712u} 1 {iref_at+iref_ramp+714u} 1 {iref_at+iref_ramp+716u} 1 {iref_at+iref_ramp+718u} 1 {iref_at+iref_ramp+720u} 1
+ {iref_at+iref_ramp+722u} 1 {iref_at+iref_ramp+724u} 1 {iref_at+iref_ramp+726u} 1 {iref_at+iref_ramp+728u} 1 {iref_at+iref_ramp+730u} 1 {iref_at+iref_ramp+732u} 1
+ {iref_at+iref_ramp+734u} 1 {iref_at+iref_ramp+736u} 1 {iref_at+iref_ramp+738u} 1 {iref_at+iref_ramp+740u} 1 {iref_at+iref_ramp+742u} 1 {iref_at+iref_ramp+744u} 1
+ {iref_at+iref_ramp+746u} 1 {iref_at+iref_ramp+748u} 1 {iref_at+iref_ramp+750u} 1 {iref_at+iref_ramp+752u} 1 {iref_at+iref_ramp+754u} 1 {iref_at+iref_ramp+756u} 1
+ {iref_at+iref_ramp+758u} 1 {iref_at+iref_ramp+760u} 1 {iref_at+iref_ramp+762u} 1 {iref_at+iref_ramp+764u} 1 {iref_at+iref_ramp+766u} 1 {iref_at+iref_ramp+768u} 1
+ {iref_at+iref_ramp+770u} 1 {iref_at+iref_ramp+772u} 1 {iref_at+iref_ramp+774u} 1 {iref_at+iref_ramp+776u} 1 {iref_at+iref_ramp+778u} 1 {iref_at+iref_ramp+780u} 1
+ {iref_at+iref_ramp+782u} 1 {iref_at+iref_ramp+784u} 1 {iref_at+iref_ramp+786u} 1 {iref_at+iref_ramp+788u} 1 {iref_at+iref_ramp+790u} 1 {iref_at+iref_ramp+792u} 1
+ {iref_at+iref_ramp+794u} 1 {iref_at+iref_ramp+796u} 1 {iref_at+iref_ramp+798u} 1 {iref_at+iref_ramp+800u} 1 {iref_at+iref_ramp+802u} 1 {iref_at+iref_ramp+804u} 1
+ {iref_at+iref_ramp+806u} 1 {iref_at+iref_ramp+808u} 1 {iref_at+iref_ramp+810u} 1 {iref_at+iref_ramp+812u} 1 {iref_at+iref_ramp+814u} 1 {iref_at+iref_ramp+816u} 1
+ {iref_at+iref_ramp+818u} 1 {iref_at+iref_ramp+820u} 1 {iref_at+iref_ramp+822u} 1 {iref_at+iref_ramp+824u} 1 {iref_at+iref_ramp+826u} 1 {iref_at+iref_ramp+828u} 1
+ {iref_at+iref_ramp+830u} 1 {iref_at+iref_ramp+832u} 1 {iref_at+iref_ramp+834u} 1 {iref_at+iref_ramp+836u} 1 {iref_at+iref_ramp+838u} 1 {iref_at+iref_ramp+840u} 1
+ {iref_at+iref_ramp+842u} 1 {iref_at+iref_ramp+844u} 1 {iref_at+iref_ramp+846u} 1 {iref_at+iref_ramp+848u} 1 {iref_at+iref_ramp+850u} 1 {iref_at+iref_ramp+852u} 1
+ {iref_at+iref_ramp+854u} 1 {iref_at+iref_ramp+856u} 1 {iref_at+iref_ramp+858u} 1 {iref_at+iref_ramp+860u} 1 {iref_at+iref_ramp+862u} 1 {iref_at+iref_ramp+864u} 1
+ {iref_at+iref_ramp+866u} 1 {iref_at+iref_ramp+868u} 1 {iref_at+iref_ramp+870u} 1 {iref_at+iref_ramp+872u} 1 {iref_at+iref_ramp+874u} 1 {iref_at+iref_ramp+876u} 1
+ {iref_at+iref_ramp+878u} 1 {iref_at+iref_ramp+880u} 1 {iref_at+iref_ramp+882u} 1 {iref_at+iref_ramp+884u} 1 {iref_at+iref_ramp+886u} 1 {iref_at+iref_ramp+888u} 1
+ {iref_at+iref_ramp+890u} 1 {iref_at+iref_ramp+892u} 1 {iref_at+iref_ramp+894u} 1 {iref_at+iref_ramp+896u} 1 {iref_at+iref_ramp+898u} 1 {iref_at+iref_ramp+900u} 1)
Biref  vdd  iref I = {iref_on*10n*(temper+273.15)/300.15} * v(irefn) * v(rampn)
.endif
* iref_pwl.py end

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
