* bins of the kit's 1.8 V transistors that the cases use, in the kit's own form

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}

.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 3E-6
+ wmax = 5E-6 version = 4.5 rdswmin = 0
.model nshort_model.2 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.model nshort_model.3 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 3E-6 version = 4.5 rdswmin = 0
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}

.model pshort_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5 rdswmin = 0
.model pshort_model.2 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5 rdswmin = 0
.model pshort_model.3 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.ends sky130_fd_pr__pfet_01v8
