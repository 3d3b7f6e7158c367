* operating-point guesses for emeld_core_frozen (instance Xc): its settled state at typical and
* 1 mA, with the code's own levels, nodes that sit a VSG under VIN following VIN. X follows the
* current the arrays leave to MPA (80 uA a fine unit at typical), or a load of 10 mA at code (0,0)
* fell into gmin stepping.
* PSP has no step limiting, so Newton from a partial guess ran into NaN on its first
* iterations; every node that is not pinned by a source gets a guess here.
* RAILS AND CODE
.nodeset v(vin)={vdd} v(en)={vdd} v(vrefs)={vref} v(vref)={vref}
.nodeset v(f0)={(nf > 0) ? vdd : 0} v(f1)={(nf > 1) ? vdd : 0} v(f2)={(nf > 2) ? vdd : 0} v(f3)={(nf > 3) ? vdd : 0}
.nodeset v(f4)={(nf > 4) ? vdd : 0} v(f5)={(nf > 5) ? vdd : 0} v(f6)={(nf > 6) ? vdd : 0} v(f7)={(nf > 7) ? vdd : 0}
.nodeset v(f8)={(nf > 8) ? vdd : 0} v(f9)={(nf > 9) ? vdd : 0} v(f10)={(nf > 10) ? vdd : 0} v(f11)={(nf > 11) ? vdd : 0}
.nodeset v(f12)={(nf > 12) ? vdd : 0} v(f13)={(nf > 13) ? vdd : 0} v(f14)={(nf > 14) ? vdd : 0} v(f15)={(nf > 15) ? vdd : 0}
.nodeset v(c0)={(nc > 0) ? vdd : 0} v(c1)={(nc > 1) ? vdd : 0} v(c2)={(nc > 2) ? vdd : 0} v(c3)={(nc > 3) ? vdd : 0}
.nodeset v(c4)={(nc > 4) ? vdd : 0} v(c5)={(nc > 5) ? vdd : 0} v(c6)={(nc > 6) ? vdd : 0} v(c7)={(nc > 7) ? vdd : 0}
.nodeset v(c8)={(nc > 8) ? vdd : 0} v(c9)={(nc > 9) ? vdd : 0} v(c10)={(nc > 10) ? vdd : 0} v(c11)={(nc > 11) ? vdd : 0}
.nodeset v(c12)={(nc > 12) ? vdd : 0} v(c13)={(nc > 13) ? vdd : 0} v(c14)={(nc > 14) ? vdd : 0} v(c15)={(nc > 15) ? vdd : 0}
* SWITCH GATES
.nodeset v(xc.xswf.xu0.g)={(nf > 0) ? 0 : vdd} v(xc.xswf.xu1.g)={(nf > 1) ? 0 : vdd} v(xc.xswf.xu2.g)={(nf > 2) ? 0 : vdd} v(xc.xswf.xu3.g)={(nf > 3) ? 0 : vdd}
.nodeset v(xc.xswf.xu4.g)={(nf > 4) ? 0 : vdd} v(xc.xswf.xu5.g)={(nf > 5) ? 0 : vdd} v(xc.xswf.xu6.g)={(nf > 6) ? 0 : vdd} v(xc.xswf.xu7.g)={(nf > 7) ? 0 : vdd}
.nodeset v(xc.xswf.xu8.g)={(nf > 8) ? 0 : vdd} v(xc.xswf.xu9.g)={(nf > 9) ? 0 : vdd} v(xc.xswf.xu10.g)={(nf > 10) ? 0 : vdd} v(xc.xswf.xu11.g)={(nf > 11) ? 0 : vdd}
.nodeset v(xc.xswf.xu12.g)={(nf > 12) ? 0 : vdd} v(xc.xswf.xu13.g)={(nf > 13) ? 0 : vdd} v(xc.xswf.xu14.g)={(nf > 14) ? 0 : vdd} v(xc.xswf.xu15.g)={(nf > 15) ? 0 : vdd}
.nodeset v(xc.xswc.xu0.g)={(nc > 0) ? 0 : vdd} v(xc.xswc.xu1.g)={(nc > 1) ? 0 : vdd} v(xc.xswc.xu2.g)={(nc > 2) ? 0 : vdd} v(xc.xswc.xu3.g)={(nc > 3) ? 0 : vdd}
.nodeset v(xc.xswc.xu4.g)={(nc > 4) ? 0 : vdd} v(xc.xswc.xu5.g)={(nc > 5) ? 0 : vdd} v(xc.xswc.xu6.g)={(nc > 6) ? 0 : vdd} v(xc.xswc.xu7.g)={(nc > 7) ? 0 : vdd}
.nodeset v(xc.xswc.xu8.g)={(nc > 8) ? 0 : vdd} v(xc.xswc.xu9.g)={(nc > 9) ? 0 : vdd} v(xc.xswc.xu10.g)={(nc > 10) ? 0 : vdd} v(xc.xswc.xu11.g)={(nc > 11) ? 0 : vdd}
.nodeset v(xc.xswc.xu12.g)={(nc > 12) ? 0 : vdd} v(xc.xswc.xu13.g)={(nc > 13) ? 0 : vdd} v(xc.xswc.xu14.g)={(nc > 14) ? 0 : vdd} v(xc.xswc.xu15.g)={(nc > 15) ? 0 : vdd}
* BIAS
.nodeset v(xc.nb)=0.31 v(xc.pb)={vdd-0.44} v(xc.ready)={vdd} v(xc.xbias.enb)=0 v(xc.xbias.rs)=0.09
.nodeset v(xc.xbias.su)=0.03 v(xc.xbias.rd)={vdd} v(xc.xbias.sn1)=0 v(xc.xbias.rdb)=0 v(xc.xbias.sp1)=0.18
* ERROR AMPLIFIER
.nodeset v(vset)=0.43 v(xc.xea.sp)=0.5 v(xc.xea.sn)=0.5 v(xc.xea.kg)=0.34 v(xc.xea.cs)={vdd-0.25}
.nodeset v(xc.xea.d1)=0.29 v(xc.xea.vcn)=0.36 v(xc.xea.e1)=0.13 v(xc.xea.e2)=0.13 v(xc.xea.cw)=0.2
.nodeset v(xc.xea.enb)=0 v(xc.xea.gob)=0 v(xc.xea.g1)=0 v(xc.xea.go)={vdd} v(xc.xea.d)={vdd}
.nodeset v(xc.xea.db)=0 v(xc.xea.d2)={vdd} v(xc.xea.pre)=0 v(xc.xea.p4)={vdd} v(xc.xea.ss)={vdd}
.nodeset v(xc.xea.dcs)={vdd} v(xc.xea.da)=0 v(xc.xea.d3)={vdd} v(xc.xea.do)={vdd} v(xc.xea.dob)=0
.nodeset v(xc.xea.fl)={vdd} v(xc.xea.setb)=0 v(xc.xea.tc0)=0.3 v(xc.xea.tc1)=0.3 v(xc.xea.ts)=0
.nodeset v(xc.xea.tsb)={vdd} v(xc.xea.q)={vdd} v(xc.xea.qb)=0 v(xc.xea.l1)=0.1 v(xc.xea.l3)=0.1
.nodeset v(xc.xea.l2)=0 v(xc.xea.dnb)=0 v(xc.xea.a1)=0 v(xc.done)={vdd} v(xc.xea.pbw)={vdd}
.nodeset v(xc.xea.k)=0.01 v(xc.xea.kb)={vdd} v(xc.xea.ks)={vdd} v(xc.xea.lift)=0.91
.nodeset v(xc.xea.cmpt)=0.56 v(xc.xea.cmpa)={vdd-0.37} v(xc.xea.cmpb)={vdd-0.37} v(xc.xea.cmpn)=0.58
.nodeset v(xc.xea.cmpe)=0.27 v(xc.xea.cmpf)=0.28 v(xc.xea.cmpw)={vdd} v(xc.xea.cmps)={vdd}
.nodeset v(xc.xea.u)=0.9 v(xc.xea.uw)=0.35 v(xc.xea.up)={vdd-0.1} v(xc.xea.ub)=0 v(xc.xea.ud)=0
* FVF
.nodeset v(x)={vdd-0.49-25*max(iload-80e-6*(16*nc+nf),0)} v(xc.xfvf.xz)={vdd-0.49} v(xc.xfvf.y)={vdd-0.49}
.nodeset v(vout)=0.9 v(xc.xfvf.enb)=0 v(xc.xfvf.f)=0.14 v(xc.xfvf.vc)=0.44 v(xc.xfvf.nc)=0.12
.nodeset v(xc.xfvf.ud)={vdd-0.12} v(xc.xfvf.m)={vdd} v(xc.xfvf.mc)=0.4
.nodeset v(xc.xfvf.dp1)={(nc > 0) ? 0.3 : vdd} v(xc.xfvf.dmp)={(nc > 0) ? 0 : vdd}
.nodeset v(xc.xfvf.a)=0.28 v(xc.cn)=0.28 v(xc.xfvf.rf)=0.28 v(xc.xfvf.cp)={vdd-0.44}
.nodeset v(xc.xfvf.ag)=0.28 v(xc.xfvf.agr)=0.28 v(xc.xfvf.agb)=0.28
.nodeset v(xc.xfvf.pg)={vdd-0.28} v(xc.xfvf.pgr)={vdd-0.28} v(xc.xfvf.pgb)={vdd-0.28}
* COMPARATORS
.nodeset v(xc.xcf.ckb)=0 v(xc.xcf.pj)={vdd} v(xc.xcf.s)=0 v(xc.xcf.sb)={vdd} v(xc.xcf.nv)=0
.nodeset v(xc.xcf.nk)=0 v(xc.xcf.pk)={vdd} v(xc.cf)=0
.nodeset v(xc.xch.tp)=0.67 v(xc.xch.am)={vdd-0.15} v(xc.xch.ap)={vdd-0.22} v(xc.xch.tq)=0.64
.nodeset v(xc.xch.bm)={vdd-0.05} v(xc.xch.bp)=0.74 v(xc.xch.ckb)=0 v(xc.xch.ts)={vdd-0.18} v(xc.xch.te)=0
.nodeset v(xc.xch.dp)={vdd} v(xc.xch.dn)={vdd} v(xc.xch.xn)={vdd} v(xc.xch.xp)={vdd}
.nodeset v(xc.xch.s)=0 v(xc.xch.ns1)=0 v(xc.xch.r)=0 v(xc.xch.nr1)=0 v(xc.xch.q)=0 v(xc.xch.qb)={vdd}
.nodeset v(xc.xch.nq1)={vdd} v(xc.xch.nqb1)={vdd} v(xc.ch)=0 v(xc.chb)={vdd}
.nodeset v(xc.xcl.tp)=0.67 v(xc.xcl.am)={vdd-0.15} v(xc.xcl.ap)={vdd-0.22} v(xc.xcl.tq)=0.64
.nodeset v(xc.xcl.bm)={vdd-0.05} v(xc.xcl.bp)=0.74 v(xc.xcl.ckb)=0 v(xc.xcl.ts)={vdd-0.18} v(xc.xcl.te)=0
.nodeset v(xc.xcl.dp)={vdd} v(xc.xcl.dn)={vdd} v(xc.xcl.xn)={vdd} v(xc.xcl.xp)={vdd}
.nodeset v(xc.xcl.s)=0 v(xc.xcl.ns1)=0 v(xc.xcl.r)=0 v(xc.xcl.nr1)=0 v(xc.xcl.q)=0 v(xc.xcl.qb)={vdd}
.nodeset v(xc.xcl.nq1)={vdd} v(xc.xcl.nqb1)={vdd} v(xc.cl)=0 v(xc.clb)={vdd}
* Nodes held only by leakage (off stacks, CW of the amplifier's switched 3 pF, CF's keepers)
* left Newton wandering for hundreds of iterations: 1 Tohm to ground gives each a DC path. It
* moved VOUT, VSET, X and XR by under 3 uV at typical, 1 mA (floating nodes moved, no others).
* A failing Newton pass stops after 200 iterations (it ran 1000 on NaN before); dynamic gmin
* stepping, the fallback, then needs up to 400 a step (50 and 200 failed it).
.option rshunt=1e12 itl1=200 itl2=400
