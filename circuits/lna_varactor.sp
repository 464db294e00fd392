* ============================================================================
* lna_varactor.sp  band-switched MOS capacitor across the tank
* ============================================================================

.subckt lna_varactor tank band gate vss

* The gate net is a port so that a bench probes it by the same name on the
* schematic and on the flat extracted core.

* ----------------------------------------------------------------------------
* Switched capacitor, 103 fingers
* ----------------------------------------------------------------------------
* Inverted with the gate at 0 V (5.0 fF a finger), depleted with it at VDD
* (2.5 fF). Single 2 um fingers, because the kit's RF model lumps the gate
* and well resistance of each device: at 5.5 GHz the inverted Q is 28 at
* 2 um, 22 at 4 um and 12 at 8 um, and ng=2 drops the depleted Q to 10.
* Every finger is a pmosHV PCell in one merged NWell on the tank net.
* One more switched finger moves the lower centre down by 10 MHz and the
* upper one by 7 MHz.
Xs001  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs002  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs003  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs004  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs005  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs006  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs007  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs008  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs009  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs010  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs011  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs012  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs013  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs014  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs015  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs016  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs017  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs018  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs019  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs020  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs021  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs022  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs023  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs024  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs025  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs026  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs027  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs028  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs029  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs030  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs031  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs032  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs033  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs034  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs035  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs036  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs037  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs038  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs039  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs040  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs041  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs042  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs043  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs044  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs045  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs046  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs047  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs048  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs049  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs050  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs051  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs052  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs053  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs054  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs055  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs056  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs057  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs058  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs059  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs060  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs061  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs062  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs063  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs064  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs065  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs066  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs067  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs068  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs069  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs070  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs071  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs072  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs073  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs074  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs075  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs076  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs077  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs078  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs079  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs080  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs081  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs082  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs083  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs084  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs085  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs086  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs087  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs088  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs089  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs090  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs091  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs092  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs093  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs094  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs095  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs096  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs097  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs098  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs099  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs100  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs101  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs102  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xs103  tank gate tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Fixed capacitor, 114 fingers, always inverted
* ----------------------------------------------------------------------------
* Oxide capacitance, so the tank centres track the MOS corner. One more fixed
* finger moves the lower centre down by 10 MHz and the upper one by 14 MHz.
Xf001  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf002  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf003  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf004  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf005  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf006  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf007  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf008  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf009  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf010  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf011  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf012  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf013  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf014  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf015  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf016  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf017  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf018  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf019  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf020  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf021  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf022  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf023  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf024  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf025  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf026  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf027  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf028  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf029  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf030  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf031  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf032  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf033  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf034  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf035  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf036  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf037  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf038  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf039  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf040  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf041  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf042  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf043  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf044  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf045  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf046  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf047  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf048  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf049  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf050  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf051  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf052  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf053  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf054  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf055  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf056  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf057  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf058  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf059  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf060  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf061  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf062  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf063  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf064  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf065  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf066  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf067  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf068  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf069  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf070  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf071  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf072  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf073  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf074  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf075  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf076  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf077  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf078  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf079  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf080  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf081  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf082  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf083  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf084  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf085  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf086  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf087  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf088  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf089  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf090  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf091  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf092  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf093  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf094  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf095  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf096  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf097  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf098  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf099  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf100  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf101  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf102  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf103  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf104  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf105  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf106  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf107  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf108  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf109  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf110  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf111  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf112  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf113  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xf114  tank vss  tank tank  sg13_hv_pmos w=2u l=0.4u ng=1 rfmode=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate feed and bypass
Xrg   band gate vss  rppd w=0.5u l=19u       ; 10 kohm, keeps the band pin off the tank
Xcga  gate vss  cap_cmim w=70u l=70u         ; 2 x 7.4 pF, 25 times the switched capacitor,
Xcgb  gate vss  cap_cmim w=70u l=70u         ; so its corner barely moves the tank

.ends lna_varactor
