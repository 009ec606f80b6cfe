* KLU steps through the same time points as Sparse in less CPU time. Only
* decks that solve no operating point (uic), or one at zero supply, include
* this, because KLU once failed operating points and has no .noise.
.options klu
