Lane figures that did not repeat
================================

The README gave the lane at tt a worse-edge skew of 9.5 ps (rising 7.9, falling 9.5) and 77.7 mW, from the
clean-clone run of commit bfbe914. The review of the delay line's repairs (design review, R6-2) ran a later
clone of the same commit and two clean-clone runs of commit 0121eb7, which gave 13.0 ps (rising 5.1, falling
13.0) and 77.60 mW with lane decks that were byte-equal once the folder names were set aside. ngspice repeats one
deck to the bit, so something outside the deck's text differed.

It was the channel. The deck includes the channel netlist, which ``channel/build.py`` builds from source with a
least-squares fit of its RLGC ladders. That fit moves in the fifth digit of its element values with the number
of BLAS threads. The script set one thread only where the caller had set none, so a shell with
``OPENBLAS_NUM_THREADS`` at 2 or more got another netlist (198 lines differ, for example a ladder resistor of
3.10094 against 3.10101 Ω). We cloned bfbe914 twice, built the channel with one and with two threads, and ran
``signoff sim signoff/ratetrio.toml lane --corner tt`` in each on a quiet machine. The two lane decks were
byte-equal, folder names aside, and trained to the same codes.

====================== ============== ================ ========== ===========
Channel fit            worse edge     rising / falling power      eye
                       (ps)           (ps)             (mW)       (mV)
====================== ============== ================ ========== ===========
one BLAS thread        13.01          5.10 / 13.01     77.60      326.76
two BLAS threads       9.24           7.83 / 9.24      77.66      326.70
====================== ============== ================ ========== ===========

The second row is the README's kind of figure but not its exact one, so the run of bfbe914 had yet another
channel netlist, from a BLAS setting or a processor that the run did not record. That netlist cannot be
recovered, so the source of the last 0.3 ps is not shown. Each of the 132 symbols was received without error
in both runs.

A change of about 2e-5 in the channel's element values moves its delay by far less than 0.1 ps, yet the worse
edge moved by 3.8 ps. That is numerical error of the transient, since ngspice takes other time steps through
the same edges, and it is of the size that a tighter ``trtol`` shows (lane notes, section Numerical error).

The fit now holds BLAS to one thread whatever the caller sets, and ``tests/test_channel.py`` builds it with four
threads set and compares the two netlists byte for byte. The lane deck heads the include of its header and of
its channel with each file's SHA-256, so two lane decks are equal only where the files that they include are
equal too, and ``tests/test_decks.py`` writes the decks of two copies of the project under other folder names,
hash seeds and BLAS settings and compares them. Another processor may still round the fit otherwise through its
own BLAS kernels, and the digest line in its lane deck would then show it. Two clean-clone runs, of commits
b7437a0 and 61c80d6, then wrote byte-equal lane decks at tt, ss and ff and gave the same figures.
