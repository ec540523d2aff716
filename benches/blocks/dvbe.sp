* npn13G2 1:8 pair on ideal 5 uA sources, delta Vbe against temperature

* the sources are ideal on purpose: this bench characterises the kit's devices alone
i1 0 a 5u
i2 0 b 5u
xq1 a a 0 0 npn13G2 Nx=1 selft=0
xq2a b b 0 0 npn13G2 Nx=1 selft=0
xq2b b b 0 0 npn13G2 Nx=1 selft=0
xq2c b b 0 0 npn13G2 Nx=1 selft=0
xq2d b b 0 0 npn13G2 Nx=1 selft=0
xq2e b b 0 0 npn13G2 Nx=1 selft=0
xq2f b b 0 0 npn13G2 Nx=1 selft=0
xq2g b b 0 0 npn13G2 Nx=1 selft=0
xq2h b b 0 0 npn13G2 Nx=1 selft=0

* one R1 unit of each kind, for their temperature coefficients
vp p 0 1
xrp p 0 0 rppd w=2e-6 l=20e-6
vs s 0 1
xrs s 0 0 rsil w=1e-6 l=21e-6

.control
set num_threads=1
dc temp -40 125 5
let dvbe = v(a) - v(b)
let rppd_ohm = -1/i(vp)
let rsil_ohm = -1/i(vs)
wrdata dvbe.txt dvbe rppd_ohm rsil_ohm
.endc
.end
