* stored words of the write_mismatch bench, held through the operating point
* written by scripts/gen_write_mismatch.py, do not edit
.ic v(xr0c0.q)={vdd}
.nodeset v(xr0c0.qb)=0 v(xr0c0.a0)=0 v(xr0c0.a1)=0
.ic v(xr1c0.q)={vdd}
.nodeset v(xr1c0.qb)=0 v(xr1c0.a0)=0 v(xr1c0.a1)=0
.ic v(xr2c0.q)={vdd}
.nodeset v(xr2c0.qb)=0 v(xr2c0.a0)=0 v(xr2c0.a1)=0
.ic v(xr3c0.q)={vdd}
.nodeset v(xr3c0.qb)=0 v(xr3c0.a0)=0 v(xr3c0.a1)=0
.ic v(xr4c0.q)={vdd}
.nodeset v(xr4c0.qb)=0 v(xr4c0.a0)=0 v(xr4c0.a1)=0
.ic v(xr5c0.q)={vdd}
.nodeset v(xr5c0.qb)=0 v(xr5c0.a0)=0 v(xr5c0.a1)=0
.ic v(xr6c0.q)={vdd}
.nodeset v(xr6c0.qb)=0 v(xr6c0.a0)=0 v(xr6c0.a1)=0
.ic v(xr7c0.q)={vdd}
.nodeset v(xr7c0.qb)=0 v(xr7c0.a0)=0 v(xr7c0.a1)=0
.ic v(xr8c0.q)={vdd}
.nodeset v(xr8c0.qb)=0 v(xr8c0.a0)=0 v(xr8c0.a1)=0
.ic v(xr9c0.q)={vdd}
.nodeset v(xr9c0.qb)=0 v(xr9c0.a0)=0 v(xr9c0.a1)=0
.ic v(xr10c0.q)={vdd}
.nodeset v(xr10c0.qb)=0 v(xr10c0.a0)=0 v(xr10c0.a1)=0
.ic v(xr11c0.q)={vdd}
.nodeset v(xr11c0.qb)=0 v(xr11c0.a0)=0 v(xr11c0.a1)=0
.ic v(xr12c0.q)={vdd}
.nodeset v(xr12c0.qb)=0 v(xr12c0.a0)=0 v(xr12c0.a1)=0
.ic v(xr13c0.q)={vdd}
.nodeset v(xr13c0.qb)=0 v(xr13c0.a0)=0 v(xr13c0.a1)=0
.ic v(xr14c0.q)={vdd}
.nodeset v(xr14c0.qb)=0 v(xr14c0.a0)=0 v(xr14c0.a1)=0
.ic v(xr15c0.q)={vdd}
.nodeset v(xr15c0.qb)=0 v(xr15c0.a0)=0 v(xr15c0.a1)=0
.ic v(xr0c1.qb)={vdd}
.nodeset v(xr0c1.q)=0 v(xr0c1.a0)=0 v(xr0c1.a1)=0
.ic v(xr1c1.qb)={vdd}
.nodeset v(xr1c1.q)=0 v(xr1c1.a0)=0 v(xr1c1.a1)=0
.ic v(xr2c1.qb)={vdd}
.nodeset v(xr2c1.q)=0 v(xr2c1.a0)=0 v(xr2c1.a1)=0
.ic v(xr3c1.qb)={vdd}
.nodeset v(xr3c1.q)=0 v(xr3c1.a0)=0 v(xr3c1.a1)=0
.ic v(xr4c1.qb)={vdd}
.nodeset v(xr4c1.q)=0 v(xr4c1.a0)=0 v(xr4c1.a1)=0
.ic v(xr5c1.qb)={vdd}
.nodeset v(xr5c1.q)=0 v(xr5c1.a0)=0 v(xr5c1.a1)=0
.ic v(xr6c1.qb)={vdd}
.nodeset v(xr6c1.q)=0 v(xr6c1.a0)=0 v(xr6c1.a1)=0
.ic v(xr7c1.qb)={vdd}
.nodeset v(xr7c1.q)=0 v(xr7c1.a0)=0 v(xr7c1.a1)=0
.ic v(xr8c1.qb)={vdd}
.nodeset v(xr8c1.q)=0 v(xr8c1.a0)=0 v(xr8c1.a1)=0
.ic v(xr9c1.qb)={vdd}
.nodeset v(xr9c1.q)=0 v(xr9c1.a0)=0 v(xr9c1.a1)=0
.ic v(xr10c1.qb)={vdd}
.nodeset v(xr10c1.q)=0 v(xr10c1.a0)=0 v(xr10c1.a1)=0
.ic v(xr11c1.qb)={vdd}
.nodeset v(xr11c1.q)=0 v(xr11c1.a0)=0 v(xr11c1.a1)=0
.ic v(xr12c1.qb)={vdd}
.nodeset v(xr12c1.q)=0 v(xr12c1.a0)=0 v(xr12c1.a1)=0
.ic v(xr13c1.qb)={vdd}
.nodeset v(xr13c1.q)=0 v(xr13c1.a0)=0 v(xr13c1.a1)=0
.ic v(xr14c1.qb)={vdd}
.nodeset v(xr14c1.q)=0 v(xr14c1.a0)=0 v(xr14c1.a1)=0
.ic v(xr15c1.qb)={vdd}
.nodeset v(xr15c1.q)=0 v(xr15c1.a0)=0 v(xr15c1.a1)=0
.ic v(xr0c2.qb)={vdd}
.nodeset v(xr0c2.q)=0 v(xr0c2.a0)=0 v(xr0c2.a1)=0
.ic v(xr1c2.qb)={vdd}
.nodeset v(xr1c2.q)=0 v(xr1c2.a0)=0 v(xr1c2.a1)=0
.ic v(xr2c2.qb)={vdd}
.nodeset v(xr2c2.q)=0 v(xr2c2.a0)=0 v(xr2c2.a1)=0
.ic v(xr3c2.qb)={vdd}
.nodeset v(xr3c2.q)=0 v(xr3c2.a0)=0 v(xr3c2.a1)=0
.ic v(xr4c2.qb)={vdd}
.nodeset v(xr4c2.q)=0 v(xr4c2.a0)=0 v(xr4c2.a1)=0
.ic v(xr5c2.qb)={vdd}
.nodeset v(xr5c2.q)=0 v(xr5c2.a0)=0 v(xr5c2.a1)=0
.ic v(xr6c2.qb)={vdd}
.nodeset v(xr6c2.q)=0 v(xr6c2.a0)=0 v(xr6c2.a1)=0
.ic v(xr7c2.qb)={vdd}
.nodeset v(xr7c2.q)=0 v(xr7c2.a0)=0 v(xr7c2.a1)=0
.ic v(xr8c2.qb)={vdd}
.nodeset v(xr8c2.q)=0 v(xr8c2.a0)=0 v(xr8c2.a1)=0
.ic v(xr9c2.q)={vdd}
.nodeset v(xr9c2.qb)=0 v(xr9c2.a0)=0 v(xr9c2.a1)=0
.ic v(xr10c2.qb)={vdd}
.nodeset v(xr10c2.q)=0 v(xr10c2.a0)=0 v(xr10c2.a1)=0
.ic v(xr11c2.qb)={vdd}
.nodeset v(xr11c2.q)=0 v(xr11c2.a0)=0 v(xr11c2.a1)=0
.ic v(xr12c2.qb)={vdd}
.nodeset v(xr12c2.q)=0 v(xr12c2.a0)=0 v(xr12c2.a1)=0
.ic v(xr13c2.qb)={vdd}
.nodeset v(xr13c2.q)=0 v(xr13c2.a0)=0 v(xr13c2.a1)=0
.ic v(xr14c2.qb)={vdd}
.nodeset v(xr14c2.q)=0 v(xr14c2.a0)=0 v(xr14c2.a1)=0
.ic v(xr15c2.qb)={vdd}
.nodeset v(xr15c2.q)=0 v(xr15c2.a0)=0 v(xr15c2.a1)=0
.ic v(xr0c3.q)={vdd}
.nodeset v(xr0c3.qb)=0 v(xr0c3.a0)=0 v(xr0c3.a1)=0
.ic v(xr1c3.q)={vdd}
.nodeset v(xr1c3.qb)=0 v(xr1c3.a0)=0 v(xr1c3.a1)=0
.ic v(xr2c3.q)={vdd}
.nodeset v(xr2c3.qb)=0 v(xr2c3.a0)=0 v(xr2c3.a1)=0
.ic v(xr3c3.q)={vdd}
.nodeset v(xr3c3.qb)=0 v(xr3c3.a0)=0 v(xr3c3.a1)=0
.ic v(xr4c3.q)={vdd}
.nodeset v(xr4c3.qb)=0 v(xr4c3.a0)=0 v(xr4c3.a1)=0
.ic v(xr5c3.q)={vdd}
.nodeset v(xr5c3.qb)=0 v(xr5c3.a0)=0 v(xr5c3.a1)=0
.ic v(xr6c3.q)={vdd}
.nodeset v(xr6c3.qb)=0 v(xr6c3.a0)=0 v(xr6c3.a1)=0
.ic v(xr7c3.q)={vdd}
.nodeset v(xr7c3.qb)=0 v(xr7c3.a0)=0 v(xr7c3.a1)=0
.ic v(xr8c3.q)={vdd}
.nodeset v(xr8c3.qb)=0 v(xr8c3.a0)=0 v(xr8c3.a1)=0
.ic v(xr9c3.qb)={vdd}
.nodeset v(xr9c3.q)=0 v(xr9c3.a0)=0 v(xr9c3.a1)=0
.ic v(xr10c3.q)={vdd}
.nodeset v(xr10c3.qb)=0 v(xr10c3.a0)=0 v(xr10c3.a1)=0
.ic v(xr11c3.q)={vdd}
.nodeset v(xr11c3.qb)=0 v(xr11c3.a0)=0 v(xr11c3.a1)=0
.ic v(xr12c3.q)={vdd}
.nodeset v(xr12c3.qb)=0 v(xr12c3.a0)=0 v(xr12c3.a1)=0
.ic v(xr13c3.q)={vdd}
.nodeset v(xr13c3.qb)=0 v(xr13c3.a0)=0 v(xr13c3.a1)=0
.ic v(xr14c3.q)={vdd}
.nodeset v(xr14c3.qb)=0 v(xr14c3.a0)=0 v(xr14c3.a1)=0
.ic v(xr15c3.q)={vdd}
.nodeset v(xr15c3.qb)=0 v(xr15c3.a0)=0 v(xr15c3.a1)=0
