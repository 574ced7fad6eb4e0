* ---------------------------------------------------------------------------
* rx_vref.spice    Vref ladder, tap tree and decoupling
* ---------------------------------------------------------------------------
* Written by scripts/gen_rx_vref.py. Edit the script, not this file.

.subckt rx_vref code0 code1 code2 code3 code4 code5 vref vdd vss

* ---------------------------------------------------------------------------
* Code buffers
* ---------------------------------------------------------------------------
* sel<i> follows code<i>, selb<i> is its complement
* bit 0
XMNI0          pre0     code0    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI0          pre0     code0    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS0          sel0     pre0     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS0          sel0     pre0     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB0          selb0    sel0     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB0          selb0    sel0     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* bit 1
XMNI1          pre1     code1    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI1          pre1     code1    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS1          sel1     pre1     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS1          sel1     pre1     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB1          selb1    sel1     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB1          selb1    sel1     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* bit 2
XMNI2          pre2     code2    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI2          pre2     code2    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS2          sel2     pre2     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS2          sel2     pre2     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB2          selb2    sel2     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB2          selb2    sel2     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* bit 3
XMNI3          pre3     code3    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI3          pre3     code3    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS3          sel3     pre3     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS3          sel3     pre3     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB3          selb3    sel3     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB3          selb3    sel3     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* bit 4
XMNI4          pre4     code4    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI4          pre4     code4    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS4          sel4     pre4     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS4          sel4     pre4     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB4          selb4    sel4     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB4          selb4    sel4     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* bit 5
XMNI5          pre5     code5    vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPI5          pre5     code5    vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNS5          sel5     pre5     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPS5          sel5     pre5     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMNB5          selb5    sel5     vss      vss  sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMPB5          selb5    sel5     vdd      vdd  sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* Every segment is the same unit (about 9.3 ohm, 1.05 kohm in all), so
* contact resistance and the rppd corner shift scale every tap alike.
* bottom, vss to tap0
XRB1   vss    bot1   vss rppd w=10u l=0.8u b=0 m=3
XRB2   bot1   bot2   vss rppd w=10u l=0.8u b=0 m=3
XRB3   bot2   bot3   vss rppd w=10u l=0.8u b=0 m=3
XRB4   bot3   bot4   vss rppd w=10u l=0.8u b=0 m=3
XRB5   bot4   bot5   vss rppd w=10u l=0.8u b=0 m=3
XRB6   bot5   bot6   vss rppd w=10u l=0.8u b=0 m=3
XRB7   bot6   bot7   vss rppd w=10u l=0.8u b=0 m=3
XRB8   bot7   bot8   vss rppd w=10u l=0.8u b=0 m=3
XRB9   bot8   bot9   vss rppd w=10u l=0.8u b=0 m=3
XRB10  bot9   bot10  vss rppd w=10u l=0.8u b=0 m=3
XRB11  bot10  bot11  vss rppd w=10u l=0.8u b=0 m=3
XRB12  bot11  bot12  vss rppd w=10u l=0.8u b=0 m=3
XRB13  bot12  bot13  vss rppd w=10u l=0.8u b=0 m=3
XRB14  bot13  bot14  vss rppd w=10u l=0.8u b=0 m=3
XRB15  bot14  bot15  vss rppd w=10u l=0.8u b=0 m=3
XRB16  bot15  bot16  vss rppd w=10u l=0.8u b=0 m=3
XRB17  bot16  bot17  vss rppd w=10u l=0.8u b=0 m=3
XRB18  bot17  bot18  vss rppd w=10u l=0.8u b=0 m=3
XRB19  bot18  bot19  vss rppd w=10u l=0.8u b=0 m=3
XRB20  bot19  bot20  vss rppd w=10u l=0.8u b=0 m=3
XRB21  bot20  bot21  vss rppd w=10u l=0.8u b=0 m=3
XRB22  bot21  bot22  vss rppd w=10u l=0.8u b=0 m=3
XRB23  bot22  bot23  vss rppd w=10u l=0.8u b=0 m=3
XRB24  bot23  bot24  vss rppd w=10u l=0.8u b=0 m=3
XRB25  bot24  tap0   vss rppd w=10u l=0.8u b=0 m=3
* taps
XR1    tap0   tap1   vss rppd w=10u l=0.8u b=0 m=3
XR2    tap1   tap2   vss rppd w=10u l=0.8u b=0 m=3
XR3    tap2   tap3   vss rppd w=10u l=0.8u b=0 m=3
XR4    tap3   tap4   vss rppd w=10u l=0.8u b=0 m=3
XR5    tap4   tap5   vss rppd w=10u l=0.8u b=0 m=3
XR6    tap5   tap6   vss rppd w=10u l=0.8u b=0 m=3
XR7    tap6   tap7   vss rppd w=10u l=0.8u b=0 m=3
XR8    tap7   tap8   vss rppd w=10u l=0.8u b=0 m=3
XR9    tap8   tap9   vss rppd w=10u l=0.8u b=0 m=3
XR10   tap9   tap10  vss rppd w=10u l=0.8u b=0 m=3
XR11   tap10  tap11  vss rppd w=10u l=0.8u b=0 m=3
XR12   tap11  tap12  vss rppd w=10u l=0.8u b=0 m=3
XR13   tap12  tap13  vss rppd w=10u l=0.8u b=0 m=3
XR14   tap13  tap14  vss rppd w=10u l=0.8u b=0 m=3
XR15   tap14  tap15  vss rppd w=10u l=0.8u b=0 m=3
XR16   tap15  tap16  vss rppd w=10u l=0.8u b=0 m=3
XR17   tap16  tap17  vss rppd w=10u l=0.8u b=0 m=3
XR18   tap17  tap18  vss rppd w=10u l=0.8u b=0 m=3
XR19   tap18  tap19  vss rppd w=10u l=0.8u b=0 m=3
XR20   tap19  tap20  vss rppd w=10u l=0.8u b=0 m=3
XR21   tap20  tap21  vss rppd w=10u l=0.8u b=0 m=3
XR22   tap21  tap22  vss rppd w=10u l=0.8u b=0 m=3
XR23   tap22  tap23  vss rppd w=10u l=0.8u b=0 m=3
XR24   tap23  tap24  vss rppd w=10u l=0.8u b=0 m=3
XR25   tap24  tap25  vss rppd w=10u l=0.8u b=0 m=3
XR26   tap25  tap26  vss rppd w=10u l=0.8u b=0 m=3
XR27   tap26  tap27  vss rppd w=10u l=0.8u b=0 m=3
XR28   tap27  tap28  vss rppd w=10u l=0.8u b=0 m=3
XR29   tap28  tap29  vss rppd w=10u l=0.8u b=0 m=3
XR30   tap29  tap30  vss rppd w=10u l=0.8u b=0 m=3
XR31   tap30  tap31  vss rppd w=10u l=0.8u b=0 m=3
XR32   tap31  tap32  vss rppd w=10u l=0.8u b=0 m=3
XR33   tap32  tap33  vss rppd w=10u l=0.8u b=0 m=3
XR34   tap33  tap34  vss rppd w=10u l=0.8u b=0 m=3
XR35   tap34  tap35  vss rppd w=10u l=0.8u b=0 m=3
XR36   tap35  tap36  vss rppd w=10u l=0.8u b=0 m=3
XR37   tap36  tap37  vss rppd w=10u l=0.8u b=0 m=3
XR38   tap37  tap38  vss rppd w=10u l=0.8u b=0 m=3
XR39   tap38  tap39  vss rppd w=10u l=0.8u b=0 m=3
XR40   tap39  tap40  vss rppd w=10u l=0.8u b=0 m=3
XR41   tap40  tap41  vss rppd w=10u l=0.8u b=0 m=3
XR42   tap41  tap42  vss rppd w=10u l=0.8u b=0 m=3
XR43   tap42  tap43  vss rppd w=10u l=0.8u b=0 m=3
XR44   tap43  tap44  vss rppd w=10u l=0.8u b=0 m=3
XR45   tap44  tap45  vss rppd w=10u l=0.8u b=0 m=3
XR46   tap45  tap46  vss rppd w=10u l=0.8u b=0 m=3
XR47   tap46  tap47  vss rppd w=10u l=0.8u b=0 m=3
XR48   tap47  tap48  vss rppd w=10u l=0.8u b=0 m=3
XR49   tap48  tap49  vss rppd w=10u l=0.8u b=0 m=3
XR50   tap49  tap50  vss rppd w=10u l=0.8u b=0 m=3
XR51   tap50  tap51  vss rppd w=10u l=0.8u b=0 m=3
XR52   tap51  tap52  vss rppd w=10u l=0.8u b=0 m=3
XR53   tap52  tap53  vss rppd w=10u l=0.8u b=0 m=3
XR54   tap53  tap54  vss rppd w=10u l=0.8u b=0 m=3
XR55   tap54  tap55  vss rppd w=10u l=0.8u b=0 m=3
XR56   tap55  tap56  vss rppd w=10u l=0.8u b=0 m=3
XR57   tap56  tap57  vss rppd w=10u l=0.8u b=0 m=3
XR58   tap57  tap58  vss rppd w=10u l=0.8u b=0 m=3
XR59   tap58  tap59  vss rppd w=10u l=0.8u b=0 m=3
XR60   tap59  tap60  vss rppd w=10u l=0.8u b=0 m=3
XR61   tap60  tap61  vss rppd w=10u l=0.8u b=0 m=3
XR62   tap61  tap62  vss rppd w=10u l=0.8u b=0 m=3
XR63   tap62  tap63  vss rppd w=10u l=0.8u b=0 m=3
* top, tap63 to vdd
XRT1   tap63  top1   vss rppd w=10u l=0.8u b=0 m=3
XRT2   top1   top2   vss rppd w=10u l=0.8u b=0 m=3
XRT3   top2   top3   vss rppd w=10u l=0.8u b=0 m=3
XRT4   top3   top4   vss rppd w=10u l=0.8u b=0 m=3
XRT5   top4   top5   vss rppd w=10u l=0.8u b=0 m=3
XRT6   top5   top6   vss rppd w=10u l=0.8u b=0 m=3
XRT7   top6   top7   vss rppd w=10u l=0.8u b=0 m=3
XRT8   top7   top8   vss rppd w=10u l=0.8u b=0 m=3
XRT9   top8   top9   vss rppd w=10u l=0.8u b=0 m=3
XRT10  top9   top10  vss rppd w=10u l=0.8u b=0 m=3
XRT11  top10  top11  vss rppd w=10u l=0.8u b=0 m=3
XRT12  top11  top12  vss rppd w=10u l=0.8u b=0 m=3
XRT13  top12  top13  vss rppd w=10u l=0.8u b=0 m=3
XRT14  top13  top14  vss rppd w=10u l=0.8u b=0 m=3
XRT15  top14  top15  vss rppd w=10u l=0.8u b=0 m=3
XRT16  top15  top16  vss rppd w=10u l=0.8u b=0 m=3
XRT17  top16  top17  vss rppd w=10u l=0.8u b=0 m=3
XRT18  top17  top18  vss rppd w=10u l=0.8u b=0 m=3
XRT19  top18  top19  vss rppd w=10u l=0.8u b=0 m=3
XRT20  top19  top20  vss rppd w=10u l=0.8u b=0 m=3
XRT21  top20  top21  vss rppd w=10u l=0.8u b=0 m=3
XRT22  top21  top22  vss rppd w=10u l=0.8u b=0 m=3
XRT23  top22  top23  vss rppd w=10u l=0.8u b=0 m=3
XRT24  top23  top24  vss rppd w=10u l=0.8u b=0 m=3
XRT25  top24  vdd    vss rppd w=10u l=0.8u b=0 m=3

* ---------------------------------------------------------------------------
* Tap tree
* ---------------------------------------------------------------------------
* Level L passes the odd input when code<L-1> is high.
* level 1, 50 um gates on code0
XMN1_0E        tap0     selb0    n1_0     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_0E        tap0     sel0     n1_0     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_0O        tap1     sel0     n1_0     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_0O        tap1     selb0    n1_0     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_1E        tap2     selb0    n1_1     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_1E        tap2     sel0     n1_1     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_1O        tap3     sel0     n1_1     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_1O        tap3     selb0    n1_1     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_2E        tap4     selb0    n1_2     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_2E        tap4     sel0     n1_2     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_2O        tap5     sel0     n1_2     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_2O        tap5     selb0    n1_2     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_3E        tap6     selb0    n1_3     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_3E        tap6     sel0     n1_3     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_3O        tap7     sel0     n1_3     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_3O        tap7     selb0    n1_3     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_4E        tap8     selb0    n1_4     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_4E        tap8     sel0     n1_4     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_4O        tap9     sel0     n1_4     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_4O        tap9     selb0    n1_4     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_5E        tap10    selb0    n1_5     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_5E        tap10    sel0     n1_5     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_5O        tap11    sel0     n1_5     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_5O        tap11    selb0    n1_5     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_6E        tap12    selb0    n1_6     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_6E        tap12    sel0     n1_6     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_6O        tap13    sel0     n1_6     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_6O        tap13    selb0    n1_6     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_7E        tap14    selb0    n1_7     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_7E        tap14    sel0     n1_7     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_7O        tap15    sel0     n1_7     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_7O        tap15    selb0    n1_7     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_8E        tap16    selb0    n1_8     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_8E        tap16    sel0     n1_8     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_8O        tap17    sel0     n1_8     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_8O        tap17    selb0    n1_8     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_9E        tap18    selb0    n1_9     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_9E        tap18    sel0     n1_9     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_9O        tap19    sel0     n1_9     vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_9O        tap19    selb0    n1_9     vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_10E       tap20    selb0    n1_10    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_10E       tap20    sel0     n1_10    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_10O       tap21    sel0     n1_10    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_10O       tap21    selb0    n1_10    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_11E       tap22    selb0    n1_11    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_11E       tap22    sel0     n1_11    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_11O       tap23    sel0     n1_11    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_11O       tap23    selb0    n1_11    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_12E       tap24    selb0    n1_12    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_12E       tap24    sel0     n1_12    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_12O       tap25    sel0     n1_12    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_12O       tap25    selb0    n1_12    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_13E       tap26    selb0    n1_13    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_13E       tap26    sel0     n1_13    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_13O       tap27    sel0     n1_13    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_13O       tap27    selb0    n1_13    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_14E       tap28    selb0    n1_14    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_14E       tap28    sel0     n1_14    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_14O       tap29    sel0     n1_14    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_14O       tap29    selb0    n1_14    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_15E       tap30    selb0    n1_15    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_15E       tap30    sel0     n1_15    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_15O       tap31    sel0     n1_15    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_15O       tap31    selb0    n1_15    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_16E       tap32    selb0    n1_16    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_16E       tap32    sel0     n1_16    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_16O       tap33    sel0     n1_16    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_16O       tap33    selb0    n1_16    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_17E       tap34    selb0    n1_17    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_17E       tap34    sel0     n1_17    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_17O       tap35    sel0     n1_17    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_17O       tap35    selb0    n1_17    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_18E       tap36    selb0    n1_18    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_18E       tap36    sel0     n1_18    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_18O       tap37    sel0     n1_18    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_18O       tap37    selb0    n1_18    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_19E       tap38    selb0    n1_19    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_19E       tap38    sel0     n1_19    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_19O       tap39    sel0     n1_19    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_19O       tap39    selb0    n1_19    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_20E       tap40    selb0    n1_20    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_20E       tap40    sel0     n1_20    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_20O       tap41    sel0     n1_20    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_20O       tap41    selb0    n1_20    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_21E       tap42    selb0    n1_21    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_21E       tap42    sel0     n1_21    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_21O       tap43    sel0     n1_21    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_21O       tap43    selb0    n1_21    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_22E       tap44    selb0    n1_22    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_22E       tap44    sel0     n1_22    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_22O       tap45    sel0     n1_22    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_22O       tap45    selb0    n1_22    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_23E       tap46    selb0    n1_23    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_23E       tap46    sel0     n1_23    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_23O       tap47    sel0     n1_23    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_23O       tap47    selb0    n1_23    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_24E       tap48    selb0    n1_24    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_24E       tap48    sel0     n1_24    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_24O       tap49    sel0     n1_24    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_24O       tap49    selb0    n1_24    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_25E       tap50    selb0    n1_25    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_25E       tap50    sel0     n1_25    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_25O       tap51    sel0     n1_25    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_25O       tap51    selb0    n1_25    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_26E       tap52    selb0    n1_26    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_26E       tap52    sel0     n1_26    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_26O       tap53    sel0     n1_26    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_26O       tap53    selb0    n1_26    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_27E       tap54    selb0    n1_27    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_27E       tap54    sel0     n1_27    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_27O       tap55    sel0     n1_27    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_27O       tap55    selb0    n1_27    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_28E       tap56    selb0    n1_28    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_28E       tap56    sel0     n1_28    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_28O       tap57    sel0     n1_28    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_28O       tap57    selb0    n1_28    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_29E       tap58    selb0    n1_29    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_29E       tap58    sel0     n1_29    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_29O       tap59    sel0     n1_29    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_29O       tap59    selb0    n1_29    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_30E       tap60    selb0    n1_30    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_30E       tap60    sel0     n1_30    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_30O       tap61    sel0     n1_30    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_30O       tap61    selb0    n1_30    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_31E       tap62    selb0    n1_31    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_31E       tap62    sel0     n1_31    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMN1_31O       tap63    sel0     n1_31    vss  sg13_lv_nmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
XMP1_31O       tap63    selb0    n1_31    vdd  sg13_lv_pmos w=50u l=0.13u ng=10 ad=8.5p as=10.2p pd=53.4u ps=64.08u
* level 2, 75 um gates on code1
XMN2_0E        n1_0     selb1    n2_0     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_0E        n1_0     sel1     n2_0     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_0O        n1_1     sel1     n2_0     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_0O        n1_1     selb1    n2_0     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_1E        n1_2     selb1    n2_1     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_1E        n1_2     sel1     n2_1     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_1O        n1_3     sel1     n2_1     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_1O        n1_3     selb1    n2_1     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_2E        n1_4     selb1    n2_2     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_2E        n1_4     sel1     n2_2     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_2O        n1_5     sel1     n2_2     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_2O        n1_5     selb1    n2_2     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_3E        n1_6     selb1    n2_3     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_3E        n1_6     sel1     n2_3     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_3O        n1_7     sel1     n2_3     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_3O        n1_7     selb1    n2_3     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_4E        n1_8     selb1    n2_4     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_4E        n1_8     sel1     n2_4     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_4O        n1_9     sel1     n2_4     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_4O        n1_9     selb1    n2_4     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_5E        n1_10    selb1    n2_5     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_5E        n1_10    sel1     n2_5     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_5O        n1_11    sel1     n2_5     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_5O        n1_11    selb1    n2_5     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_6E        n1_12    selb1    n2_6     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_6E        n1_12    sel1     n2_6     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_6O        n1_13    sel1     n2_6     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_6O        n1_13    selb1    n2_6     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_7E        n1_14    selb1    n2_7     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_7E        n1_14    sel1     n2_7     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_7O        n1_15    sel1     n2_7     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_7O        n1_15    selb1    n2_7     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_8E        n1_16    selb1    n2_8     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_8E        n1_16    sel1     n2_8     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_8O        n1_17    sel1     n2_8     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_8O        n1_17    selb1    n2_8     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_9E        n1_18    selb1    n2_9     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_9E        n1_18    sel1     n2_9     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_9O        n1_19    sel1     n2_9     vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_9O        n1_19    selb1    n2_9     vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_10E       n1_20    selb1    n2_10    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_10E       n1_20    sel1     n2_10    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_10O       n1_21    sel1     n2_10    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_10O       n1_21    selb1    n2_10    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_11E       n1_22    selb1    n2_11    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_11E       n1_22    sel1     n2_11    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_11O       n1_23    sel1     n2_11    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_11O       n1_23    selb1    n2_11    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_12E       n1_24    selb1    n2_12    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_12E       n1_24    sel1     n2_12    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_12O       n1_25    sel1     n2_12    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_12O       n1_25    selb1    n2_12    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_13E       n1_26    selb1    n2_13    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_13E       n1_26    sel1     n2_13    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_13O       n1_27    sel1     n2_13    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_13O       n1_27    selb1    n2_13    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_14E       n1_28    selb1    n2_14    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_14E       n1_28    sel1     n2_14    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_14O       n1_29    sel1     n2_14    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_14O       n1_29    selb1    n2_14    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_15E       n1_30    selb1    n2_15    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_15E       n1_30    sel1     n2_15    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMN2_15O       n1_31    sel1     n2_15    vss  sg13_lv_nmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
XMP2_15O       n1_31    selb1    n2_15    vdd  sg13_lv_pmos w=75u l=0.13u ng=15 ad=13.6p as=13.6p pd=85.44u ps=85.44u
* level 3, 100 um gates on code2
XMN3_0E        n2_0     selb2    n3_0     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_0E        n2_0     sel2     n3_0     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_0O        n2_1     sel2     n3_0     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_0O        n2_1     selb2    n3_0     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_1E        n2_2     selb2    n3_1     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_1E        n2_2     sel2     n3_1     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_1O        n2_3     sel2     n3_1     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_1O        n2_3     selb2    n3_1     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_2E        n2_4     selb2    n3_2     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_2E        n2_4     sel2     n3_2     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_2O        n2_5     sel2     n3_2     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_2O        n2_5     selb2    n3_2     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_3E        n2_6     selb2    n3_3     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_3E        n2_6     sel2     n3_3     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_3O        n2_7     sel2     n3_3     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_3O        n2_7     selb2    n3_3     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_4E        n2_8     selb2    n3_4     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_4E        n2_8     sel2     n3_4     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_4O        n2_9     sel2     n3_4     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_4O        n2_9     selb2    n3_4     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_5E        n2_10    selb2    n3_5     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_5E        n2_10    sel2     n3_5     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_5O        n2_11    sel2     n3_5     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_5O        n2_11    selb2    n3_5     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_6E        n2_12    selb2    n3_6     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_6E        n2_12    sel2     n3_6     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_6O        n2_13    sel2     n3_6     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_6O        n2_13    selb2    n3_6     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_7E        n2_14    selb2    n3_7     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_7E        n2_14    sel2     n3_7     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMN3_7O        n2_15    sel2     n3_7     vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
XMP3_7O        n2_15    selb2    n3_7     vdd  sg13_lv_pmos w=100u l=0.13u ng=20 ad=17p as=18.7p pd=106.8u ps=117.5u
* level 4, 140 um gates on code3
XMN4_0E        n3_0     selb3    n4_0     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_0E        n3_0     sel3     n4_0     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_0O        n3_1     sel3     n4_0     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_0O        n3_1     selb3    n4_0     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_1E        n3_2     selb3    n4_1     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_1E        n3_2     sel3     n4_1     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_1O        n3_3     sel3     n4_1     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_1O        n3_3     selb3    n4_1     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_2E        n3_4     selb3    n4_2     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_2E        n3_4     sel3     n4_2     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_2O        n3_5     sel3     n4_2     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_2O        n3_5     selb3    n4_2     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_3E        n3_6     selb3    n4_3     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_3E        n3_6     sel3     n4_3     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMN4_3O        n3_7     sel3     n4_3     vss  sg13_lv_nmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
XMP4_3O        n3_7     selb3    n4_3     vdd  sg13_lv_pmos w=140u l=0.13u ng=28 ad=23.8p as=25.5p pd=149.5u ps=160.2u
* level 5, 200 um gates on code4
XMN5_0E        n4_0     selb4    n5_0     vss  sg13_lv_nmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMP5_0E        n4_0     sel4     n5_0     vdd  sg13_lv_pmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMN5_0O        n4_1     sel4     n5_0     vss  sg13_lv_nmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMP5_0O        n4_1     selb4    n5_0     vdd  sg13_lv_pmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMN5_1E        n4_2     selb4    n5_1     vss  sg13_lv_nmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMP5_1E        n4_2     sel4     n5_1     vdd  sg13_lv_pmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMN5_1O        n4_3     sel4     n5_1     vss  sg13_lv_nmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
XMP5_1O        n4_3     selb4    n5_1     vdd  sg13_lv_pmos w=200u l=0.13u ng=40 ad=34p as=35.7p pd=213.6u ps=224.3u
* level 6, 280 um gates on code5
XMN6_0E        n5_0     selb5    vref     vss  sg13_lv_nmos w=280u l=0.13u ng=56 ad=47.6p as=49.3p pd=299u ps=309.7u
XMP6_0E        n5_0     sel5     vref     vdd  sg13_lv_pmos w=280u l=0.13u ng=56 ad=47.6p as=49.3p pd=299u ps=309.7u
XMN6_0O        n5_1     sel5     vref     vss  sg13_lv_nmos w=280u l=0.13u ng=56 ad=47.6p as=49.3p pd=299u ps=309.7u
XMP6_0O        n5_1     selb5    vref     vdd  sg13_lv_pmos w=280u l=0.13u ng=56 ad=47.6p as=49.3p pd=299u ps=309.7u

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
* 4 x 1681 um2 at about 1.5 fF/um2, bottom plate on vss
XC1 vref vss cap_cmim w=41u l=41u
XC2 vref vss cap_cmim w=41u l=41u
XC3 vref vss cap_cmim w=41u l=41u
XC4 vref vss cap_cmim w=41u l=41u

.ends rx_vref
