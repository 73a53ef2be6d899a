* One native finger at W=@W@ L=@L@ against the model library @LIB@ (doc/design.md, finding 1)
.lib @LIB@ tt
X1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt W=@W@ L=@L@
Vd d 0 0.5
Vg g 0 0.3
.control
op
print -i(Vd)
.endc
.end
