* stored words of the write_mismatch bench at power-up
* written by scripts/gen_write_mismatch.py, do not edit
.ic v(xr0c0.q)={1*vdd} v(xr0c0.qb)={0*vdd} v(xr0c0.a)=0
.ic v(xr1c0.q)={1*vdd} v(xr1c0.qb)={0*vdd} v(xr1c0.a)=0
.ic v(xr2c0.q)={1*vdd} v(xr2c0.qb)={0*vdd} v(xr2c0.a)=0
.ic v(xr3c0.q)={1*vdd} v(xr3c0.qb)={0*vdd} v(xr3c0.a)=0
.ic v(xr4c0.q)={1*vdd} v(xr4c0.qb)={0*vdd} v(xr4c0.a)=0
.ic v(xr5c0.q)={1*vdd} v(xr5c0.qb)={0*vdd} v(xr5c0.a)=0
.ic v(xr6c0.q)={1*vdd} v(xr6c0.qb)={0*vdd} v(xr6c0.a)=0
.ic v(xr7c0.q)={1*vdd} v(xr7c0.qb)={0*vdd} v(xr7c0.a)=0
.ic v(xr8c0.q)={1*vdd} v(xr8c0.qb)={0*vdd} v(xr8c0.a)=0
.ic v(xr9c0.q)={1*vdd} v(xr9c0.qb)={0*vdd} v(xr9c0.a)=0
.ic v(xr10c0.q)={1*vdd} v(xr10c0.qb)={0*vdd} v(xr10c0.a)=0
.ic v(xr11c0.q)={1*vdd} v(xr11c0.qb)={0*vdd} v(xr11c0.a)=0
.ic v(xr12c0.q)={1*vdd} v(xr12c0.qb)={0*vdd} v(xr12c0.a)=0
.ic v(xr13c0.q)={1*vdd} v(xr13c0.qb)={0*vdd} v(xr13c0.a)=0
.ic v(xr14c0.q)={1*vdd} v(xr14c0.qb)={0*vdd} v(xr14c0.a)=0
.ic v(xr15c0.q)={1*vdd} v(xr15c0.qb)={0*vdd} v(xr15c0.a)=0
.ic v(xr0c1.q)={0*vdd} v(xr0c1.qb)={1*vdd} v(xr0c1.a)=0
.ic v(xr1c1.q)={0*vdd} v(xr1c1.qb)={1*vdd} v(xr1c1.a)=0
.ic v(xr2c1.q)={0*vdd} v(xr2c1.qb)={1*vdd} v(xr2c1.a)=0
.ic v(xr3c1.q)={0*vdd} v(xr3c1.qb)={1*vdd} v(xr3c1.a)=0
.ic v(xr4c1.q)={0*vdd} v(xr4c1.qb)={1*vdd} v(xr4c1.a)=0
.ic v(xr5c1.q)={0*vdd} v(xr5c1.qb)={1*vdd} v(xr5c1.a)=0
.ic v(xr6c1.q)={0*vdd} v(xr6c1.qb)={1*vdd} v(xr6c1.a)=0
.ic v(xr7c1.q)={0*vdd} v(xr7c1.qb)={1*vdd} v(xr7c1.a)=0
.ic v(xr8c1.q)={0*vdd} v(xr8c1.qb)={1*vdd} v(xr8c1.a)=0
.ic v(xr9c1.q)={0*vdd} v(xr9c1.qb)={1*vdd} v(xr9c1.a)=0
.ic v(xr10c1.q)={0*vdd} v(xr10c1.qb)={1*vdd} v(xr10c1.a)=0
.ic v(xr11c1.q)={0*vdd} v(xr11c1.qb)={1*vdd} v(xr11c1.a)=0
.ic v(xr12c1.q)={0*vdd} v(xr12c1.qb)={1*vdd} v(xr12c1.a)=0
.ic v(xr13c1.q)={0*vdd} v(xr13c1.qb)={1*vdd} v(xr13c1.a)=0
.ic v(xr14c1.q)={0*vdd} v(xr14c1.qb)={1*vdd} v(xr14c1.a)=0
.ic v(xr15c1.q)={0*vdd} v(xr15c1.qb)={1*vdd} v(xr15c1.a)=0
.ic v(xr0c2.q)={1*vdd} v(xr0c2.qb)={0*vdd} v(xr0c2.a)=0
.ic v(xr1c2.q)={1*vdd} v(xr1c2.qb)={0*vdd} v(xr1c2.a)=0
.ic v(xr2c2.q)={1*vdd} v(xr2c2.qb)={0*vdd} v(xr2c2.a)=0
.ic v(xr3c2.q)={1*vdd} v(xr3c2.qb)={0*vdd} v(xr3c2.a)=0
.ic v(xr4c2.q)={1*vdd} v(xr4c2.qb)={0*vdd} v(xr4c2.a)=0
.ic v(xr5c2.q)={1*vdd} v(xr5c2.qb)={0*vdd} v(xr5c2.a)=0
.ic v(xr6c2.q)={1*vdd} v(xr6c2.qb)={0*vdd} v(xr6c2.a)=0
.ic v(xr7c2.q)={1*vdd} v(xr7c2.qb)={0*vdd} v(xr7c2.a)=0
.ic v(xr8c2.q)={1*vdd} v(xr8c2.qb)={0*vdd} v(xr8c2.a)=0
.ic v(xr9c2.q)={1*vdd} v(xr9c2.qb)={0*vdd} v(xr9c2.a)=0
.ic v(xr10c2.q)={1*vdd} v(xr10c2.qb)={0*vdd} v(xr10c2.a)=0
.ic v(xr11c2.q)={1*vdd} v(xr11c2.qb)={0*vdd} v(xr11c2.a)=0
.ic v(xr12c2.q)={1*vdd} v(xr12c2.qb)={0*vdd} v(xr12c2.a)=0
.ic v(xr13c2.q)={1*vdd} v(xr13c2.qb)={0*vdd} v(xr13c2.a)=0
.ic v(xr14c2.q)={1*vdd} v(xr14c2.qb)={0*vdd} v(xr14c2.a)=0
.ic v(xr15c2.q)={1*vdd} v(xr15c2.qb)={0*vdd} v(xr15c2.a)=0
