* pin drives and output loads
rck1 ck1s ck1 1k
rck2 ck2s ck2 1k
ren ens en 10k
eg0 gs0 0 sup 0 {g0}
eg1 gs1 0 sup 0 {g1}
eg2 gs2 0 sup 0 {g2}
eg3 gs3 0 sup 0 {g3}
rg0 gs0 g0 10k
rg1 gs1 g1 10k
rg2 gs2 g2 10k
rg3 gs3 g3 10k
cl1 outp 0 5p
cl2 outn 0 5p
