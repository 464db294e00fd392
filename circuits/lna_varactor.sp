* ============================================================================
* lna_varactor.sp  band-switched MOS capacitor across the tank
* ============================================================================

.subckt lna_varactor tank band vss

* ----------------------------------------------------------------------------
* Switched capacitor, 46 single fingers
* ----------------------------------------------------------------------------
* Inverted with the gate at 0 V (450 fF), depleted with it at VDD (220 fF).
* Single 4 um fingers at the shortest rfpmosHV length: the kit's RF model
* lumps the well resistance of a multi-finger device, and the depleted Q
* falls from 19 at one finger to 10 at two and 3 at seventy.
Xcva   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvb   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvc   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvd   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcve   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvf   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvg   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvh   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvi   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvj   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvk   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvl   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvm   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvn   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvo   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvp   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvq   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvr   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvs   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvt   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvu   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvv   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvw   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvx   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvy   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvz   tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvaa  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvab  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvac  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvad  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvae  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvaf  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvag  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvah  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvai  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvaj  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvak  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcval  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvam  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvan  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvao  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvap  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvaq  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvar  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvas  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcvat  tank gate tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Fixed capacitor, always inverted
* ----------------------------------------------------------------------------
* 430 fF of oxide, so the tank centre tracks the MOS corner.
Xcfa   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfb   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfc   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfd   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfe   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcff   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfg   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfh   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfi   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfj   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfk   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfl   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfm   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfn   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfo   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfp   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfq   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfr   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfs   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcft   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfu   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfv   tank vss tank tank  sg13_hv_pmos w=8u l=0.4u ng=2 rfmode=1 as=2.72p ad=1.52p ps=17.4u pd=8.76u
Xcfw   tank vss tank tank  sg13_hv_pmos w=4u l=0.4u ng=1 rfmode=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate feed and bypass
Xrg   band gate vss  rppd w=0.5u l=19u       ; 10 kohm, keeps the band pin off the tank
Xcg   gate vss  cap_cmim w=50u l=50u         ; 3.75 pF, 8 times the switched capacitor

* wire load, estimate
Xwt   tank vss  cparasitic c=25f

.ends lna_varactor
