* gm/ID check @NAME@: @MODEL@, @FINGERS@ finger(s), W @WIDTH@ um, L @LENGTH@ um
.lib cornerMOSlv.lib mos_@CORNER@
.temp @TEMP@
.param sign=@SIGN@ vgs=@VGS@ vds=@VDS@ vsb=@VSB@ step=1m

* DEVICE AT THE BIAS
xc dc gc 0 b @MODEL@ w=@WIDTH@u l=@LENGTH@u ng=@FINGERS@
vdc dc 0 {sign*vds}
vgc gc 0 {sign*vgs} ac 1

* COPIES AT VGS -+1 MV
xgl dgl gl 0 b @MODEL@ w=@WIDTH@u l=@LENGTH@u ng=@FINGERS@
vdgl dgl 0 {sign*vds}
vgl gl 0 {sign*(vgs-step)}
xgh dgh gh 0 b @MODEL@ w=@WIDTH@u l=@LENGTH@u ng=@FINGERS@
vdgh dgh 0 {sign*vds}
vgh gh 0 {sign*(vgs+step)}

* COPIES AT VDS -+1 MV
* Their gates have a source of their own, so the AC gate current in vgc is
* the centre device's alone.
xdl ddl gd 0 b @MODEL@ w=@WIDTH@u l=@LENGTH@u ng=@FINGERS@
vddl ddl 0 {sign*(vds-step)}
xdh ddh gd 0 b @MODEL@ w=@WIDTH@u l=@LENGTH@u ng=@FINGERS@
vddh ddh 0 {sign*(vds+step)}
vgd gd 0 {sign*vgs}

vb b 0 {-sign*vsb}

.control
set norefvalue
op
let sign = @SIGN@
let id = -sign * i(vdc)
let gm = sign * (i(vdgl) - i(vdgh)) / 2e-3
let gds = sign * (i(vddl) - i(vddh)) / 2e-3
let model_cgg = @n.xc.n@MODEL@[cgg]
let model_cgsol = @n.xc.n@MODEL@[cgsol]
let model_cgdol = @n.xc.n@MODEL@[cgdol]
print id gm gds model_cgg model_cgsol model_cgdol

* Drain, source and bulk sit on DC sources, so they are AC ground.
ac lin 1 1meg 1meg
let cgg = imag(-i(vgc)) / (2 * pi * 1e6)
print cgg
quit
.endc
.end
