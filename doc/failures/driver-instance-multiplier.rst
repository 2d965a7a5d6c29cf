Instance multiplier ignored on a hand-written subcircuit
========================================================

While sizing the bench's rail buffer, a deck with the buffer at ``m=4`` gave the same edges as at
``m=1``. In ngspice 45 with the kit models, an instance ``m`` on a subcircuit whose kit device lines
carry no ``m`` of their own is ignored, unless some other instantiated subcircuit in the deck has an
explicit ``m`` on a device line. The xschem netlists write ``m=1`` on every device, and ``predrv`` and
``sst_seg`` at ``m=16`` match 16 separate instances to every printed digit. The bench's own buffer
now writes ``m=1`` on its device lines, so it scales in any deck.
