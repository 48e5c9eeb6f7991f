# Bench control scripts that lost their figures

Two mistakes in the calibrated decks' control scripts voided their first runs. A comparison
written as `done > half` is an output redirection in ngspice's control language, so the deck
wrote a file called `half` and the trim code was never computed; the decks now use `gt`. Vectors
made with `let` belong to the plot that is current, so values computed after `op` or `tran` were
gone once the next analysis ran; the decks now carry them across in `set` variables or read them
again from a node of the new plot.
