* Header for the loop bench's cases: ideal level-1 NMOS and a kit-like finger
.model nmod nmos level=1 vto=0.5 kp=200u lambda=0

.subckt test_nfet d g s b w=1u l=1u ad=0 as=0
M0 d g s b nmod w={w} l={l}
.ends test_nfet
