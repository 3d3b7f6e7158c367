* operating-point guesses for emeld_core_frozen (instance Xc): every node that no source pins,
* from the settled states at 1 mA and code (0,0) of the three corners, whose levels move together
* with VIN there, so each guess is a line in VIN. The code nodes and switch gates follow nc and nf,
* the latches sit in a stable state, and X follows the current the arrays leave to MPA (iload
* comes from signoff's header; offset sets its own above this file).
* PSP has no step limiting: from a partial guess Newton ran into NaN in its first iterations.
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
.nodeset v(xc.xbias.enb)=0 v(xc.xbias.rs)={0.091+0.25*(vdd-1.1)} v(xc.xbias.su)=0.03
.nodeset v(xc.xbias.rd)={vdd} v(xc.xbias.sn1)=0 v(xc.xbias.rdb)=0 v(xc.xbias.sp1)=0.18
.nodeset v(xc.nb)={0.309-0.57*(vdd-1.1)} v(xc.pb)={0.667+1.50*(vdd-1.1)} v(xc.ready)={vdd}
.nodeset v(xc.xswf.nbs)={0.309-0.57*(vdd-1.1)} v(xc.xswc.nbs)={0.309-0.57*(vdd-1.1)}
* ERROR AMPLIFIER
.nodeset v(vset)={0.430+0.48*(vdd-1.1)} v(xc.xea.sp)=0.50 v(xc.xea.sn)=0.50 v(xc.xea.kg)=0.35
.nodeset v(xc.xea.d1)={0.291-0.20*(vdd-1.1)} v(xc.xea.cs)={vdd-0.242-1.58*(vdd-1.1)}
.nodeset v(xc.xea.ss)={vdd} v(xc.xea.pbw)={vdd} v(xc.xea.q)={vdd} v(xc.xea.qb)=0
.nodeset v(xc.xea.vcn)={0.367-0.24*(vdd-1.1)} v(xc.xea.e1)={0.137+0.28*(vdd-1.1)}
.nodeset v(xc.xea.e2)={0.142+0.31*(vdd-1.1)} v(xc.xea.cw)=0.2 v(xc.xea.enb)=0 v(xc.xea.gob)=0
.nodeset v(xc.xea.g1)=0 v(xc.xea.go)={vdd} v(xc.xea.d)={vdd} v(xc.xea.db)=0 v(xc.xea.d2)={vdd}
.nodeset v(xc.xea.pre)=0 v(xc.xea.p4)={vdd} v(xc.xea.dcs)={vdd} v(xc.xea.da)=0.01
.nodeset v(xc.xea.d3)={vdd} v(xc.xea.do)={vdd} v(xc.xea.dob)=0 v(xc.xea.fl)={vdd}
.nodeset v(xc.xea.setb)=0 v(xc.xea.tc0)={0.353+0.54*(vdd-1.1)}
.nodeset v(xc.xea.tc1)={0.327+0.43*(vdd-1.1)} v(xc.xea.ts)=0 v(xc.xea.tsb)={vdd}
.nodeset v(xc.xea.l1)={0.204-1.83*(vdd-1.1)} v(xc.xea.l3)={0.204-1.83*(vdd-1.1)} v(xc.xea.l2)=0
.nodeset v(xc.xea.dnb)=0 v(xc.xea.a1)=0 v(xc.xea.k)=0.01 v(xc.xea.kb)={vdd} v(xc.xea.ks)={vdd}
.nodeset v(xc.xea.lift)={vdd-0.194-0.95*(vdd-1.1)} v(xc.xea.cmpa)={0.737+1.63*(vdd-1.1)}
.nodeset v(xc.xea.cmpt)={0.557+0.45*(vdd-1.1)} v(xc.xea.cmpb)={0.733+1.59*(vdd-1.1)}
.nodeset v(xc.xea.cmpn)={0.579-0.91*(vdd-1.1)} v(xc.xea.cmpe)={0.273-0.44*(vdd-1.1)}
.nodeset v(xc.xea.cmpw)={vdd} v(xc.xea.cmpf)={0.281-0.39*(vdd-1.1)} v(xc.xea.cmps)={vdd}
.nodeset v(xc.xea.u)={vdd-0.200-1.00*(vdd-1.1)} v(xc.xea.uw)={0.358-0.64*(vdd-1.1)}
.nodeset v(xc.xea.up)={vdd-0.119-0.57*(vdd-1.1)} v(xc.xea.ub)=0 v(xc.xea.ud)=0 v(xc.done)={vdd}
* FVF
.nodeset v(x)={vdd-0.489+1.15*(vdd-1.1)-(28-50*(vdd-1.1))*(max(iload-80e-6*(1+5*(vdd-1.1))*(16*nc+nf),0)-1e-3)}
.nodeset v(xc.xfvf.xz)={0.611+2.15*(vdd-1.1)} v(xc.xfvf.y)={0.611+2.15*(vdd-1.1)}
.nodeset v(vout)={vref} v(xc.xfvf.enb)=0 v(xc.xfvf.f)={0.142+0.42*(vdd-1.1)}
* M2 units: on below nc, gate at VSETU and sink on F; off, gate at VOUT and sink at VSS
.nodeset v(xc.xfvf.vsetu)={0.430+0.48*(vdd-1.1)}
.nodeset v(xc.xfvf.xm2u0.g)={(nc > 0) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u0.b)={(nc > 0) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u1.g)={(nc > 1) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u1.b)={(nc > 1) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u2.g)={(nc > 2) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u2.b)={(nc > 2) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u3.g)={(nc > 3) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u3.b)={(nc > 3) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u4.g)={(nc > 4) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u4.b)={(nc > 4) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u5.g)={(nc > 5) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u5.b)={(nc > 5) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u6.g)={(nc > 6) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u6.b)={(nc > 6) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u7.g)={(nc > 7) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u7.b)={(nc > 7) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u8.g)={(nc > 8) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u8.b)={(nc > 8) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u9.g)={(nc > 9) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u9.b)={(nc > 9) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u10.g)={(nc > 10) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u10.b)={(nc > 10) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u11.g)={(nc > 11) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u11.b)={(nc > 11) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u12.g)={(nc > 12) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u12.b)={(nc > 12) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u13.g)={(nc > 13) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u13.b)={(nc > 13) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u14.g)={(nc > 14) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u14.b)={(nc > 14) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.xm2u15.g)={(nc > 15) ? 0.430+0.48*(vdd-1.1) : vref} v(xc.xfvf.xm2u15.b)={(nc > 15) ? 0.142+0.42*(vdd-1.1) : 0}
.nodeset v(xc.xfvf.vc)={0.440-0.30*(vdd-1.1)} v(xc.xfvf.nc)={0.118+0.34*(vdd-1.1)}
.nodeset v(xc.xfvf.ud)={vdd-0.125-0.38*(vdd-1.1)} v(xc.xfvf.m)={vdd}
.nodeset v(xc.xfvf.mc)={0.413-0.57*(vdd-1.1)} v(xc.xfvf.a)={0.281-0.55*(vdd-1.1)}
.nodeset v(xc.xfvf.cp)={0.667+1.50*(vdd-1.1)} v(xc.xfvf.rf)={0.281-0.55*(vdd-1.1)}
.nodeset v(xc.xfvf.ag)={0.282-0.98*(vdd-1.1)} v(xc.xfvf.agb)={0.282-0.98*(vdd-1.1)}
.nodeset v(xc.xfvf.agr)={0.282-0.98*(vdd-1.1)} v(xc.xfvf.pg)={vdd-0.279+1.25*(vdd-1.1)}
.nodeset v(xc.xfvf.pgb)={vdd-0.279+1.25*(vdd-1.1)} v(xc.xfvf.pgr)={vdd-0.279+1.25*(vdd-1.1)}
.nodeset v(xc.cn)={0.281-0.55*(vdd-1.1)}
.nodeset v(xc.xfvf.dp1)={(nc > 0) ? 0.3 : vdd} v(xc.xfvf.dmp)={(nc > 0) ? 0 : vdd}
* REPLICA
.nodeset v(xc.xrep.enb)=0 v(xc.xrep.vcr)={0.440-0.30*(vdd-1.1)} v(xc.xrep.ncr)={0.118+0.34*(vdd-1.1)}
.nodeset v(xc.xrep.k)={(nc+nf > 0) ? 0 : vdd} v(xc.xrep.ug)={(nc+nf > 0) ? 0 : vdd}
.nodeset v(xc.xrep.ugb)={(nc+nf > 0) ? vdd : 0}
* COMPARATORS
.nodeset v(xc.xcf.ckb)=0 v(xc.xcf.pj)={vdd} v(xc.xcf.s)=0 v(xc.xcf.sb)={vdd} v(xc.xcf.nv)=0
.nodeset v(xc.xcf.nk)=0 v(xc.xcf.pk)={vdd} v(xc.cf)=0
.nodeset v(xc.xch.tp)={0.672+0.60*(vdd-1.1)} v(xc.xch.am)={vdd-0.155-0.65*(vdd-1.1)}
.nodeset v(xc.xch.ap)={vdd-0.232-0.73*(vdd-1.1)} v(xc.xch.tq)={0.630+0.86*(vdd-1.1)}
.nodeset v(xc.xch.bm)={vdd-0.065-0.50*(vdd-1.1)} v(xc.xch.bp)=0.74
.nodeset v(xc.xch.ts)={vdd-0.192-0.54*(vdd-1.1)}
.nodeset v(xc.xch.ckb)=0 v(xc.xch.te)=0 v(xc.xch.dp)={vdd} v(xc.xch.dn)={vdd} v(xc.xch.xn)={vdd} v(xc.xch.xp)={vdd}
.nodeset v(xc.xch.s)=0 v(xc.xch.ns1)=0 v(xc.xch.r)=0 v(xc.xch.nr1)=0 v(xc.xch.q)=0 v(xc.xch.qb)={vdd}
.nodeset v(xc.xch.nq1)={vdd} v(xc.xch.nqb1)={vdd} v(xc.ch)=0 v(xc.chb)={vdd}
.nodeset v(xc.xcl.tp)={0.672+0.60*(vdd-1.1)} v(xc.xcl.am)={vdd-0.156-0.65*(vdd-1.1)}
.nodeset v(xc.xcl.ap)={vdd-0.230-0.73*(vdd-1.1)} v(xc.xcl.tq)={0.630+0.87*(vdd-1.1)}
.nodeset v(xc.xcl.bm)={vdd-0.067-0.50*(vdd-1.1)} v(xc.xcl.bp)=0.75
.nodeset v(xc.xcl.ts)={vdd-0.194-0.54*(vdd-1.1)}
.nodeset v(xc.xcl.ckb)=0 v(xc.xcl.te)=0 v(xc.xcl.dp)={vdd} v(xc.xcl.dn)={vdd} v(xc.xcl.xn)={vdd} v(xc.xcl.xp)={vdd}
.nodeset v(xc.xcl.s)=0 v(xc.xcl.ns1)=0 v(xc.xcl.r)=0 v(xc.xcl.nr1)=0 v(xc.xcl.q)=0 v(xc.xcl.qb)={vdd}
.nodeset v(xc.xcl.nq1)={vdd} v(xc.xcl.nqb1)={vdd} v(xc.cl)=0 v(xc.clb)={vdd}
* Nodes held only by leakage (off stacks, CW of the amplifier's switched 3 pF, CF's keepers)
* left Newton wandering for hundreds of iterations: 1 Tohm to ground gives each a DC path. It
* moved VOUT, VSET, X and XR by under 3 uV at typical, 1 mA (floating nodes moved, no others).
* A failing Newton pass stops after 200 iterations (it ran 1000 on NaN before); dynamic gmin
* stepping, the fallback, then needs up to 400 a step (50 and 200 failed it).
.option rshunt=1e12 itl1=200 itl2=400
