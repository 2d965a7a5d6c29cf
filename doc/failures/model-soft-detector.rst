Far-end detector on unsliced receiver outputs
=============================================

The first averaged phase detector in the far-end model worked on the receiver outputs scaled to 0..1 and took
its "disagree", "leader" and "last agreed level" terms as products of those soft values. The receivers need
about 100 ps to swing, while the skew to be found is a few picoseconds, so for most of each edge both pairs sat
part way and the products gave weight to both leaders at once. The last-agreed latch also moved during the
edges. With C's mid level 6 % of swing off, wire B 4 ps early read as late, so the offset did not cancel.
Each receiver output now goes through a sharp slicer at half of ``vp`` (a 1 mV tanh) before the logic, so an
edge counts from its threshold crossing only. The far-end detector deck then gives the right sign in all six
cases.
