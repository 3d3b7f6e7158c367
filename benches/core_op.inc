* operating-point guesses for emeld_core_frozen (instance Xc): the settled READY chain, start-done
* latch, time-out, soft start and boost. Without them the points fell into the transient search.
.nodeset v(xc.xbias.rd)={vdd} v(xc.xbias.su)=0 v(xc.ready)={vdd} v(xc.done)={vdd}
.nodeset v(xc.xea.q)={vdd} v(xc.xea.qb)=0 v(xc.xea.ts)=0 v(xc.xea.tsb)={vdd} v(xc.xea.fl)={vdd}
.nodeset v(xc.xea.setb)=0 v(xc.xea.do)={vdd} v(xc.xea.ss)={vdd} v(xc.xea.pbw)={vdd}
.nodeset v(xc.xea.d)={vdd} v(xc.xea.pre)=0
* Newton's first pass needs more than 100 iterations at slow_cold, 10 mA (code 204 failed into
* the transient search with the default); tolerances are the decks' own.
.option itl1=1000
