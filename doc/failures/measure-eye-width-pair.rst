Eye width read on the lowest pair
=================================

``worst_pair_eye`` took the minimum of the (height, width) tuples of the three pairs, so the width it gave was
that of the lowest pair, not of the narrowest. At ss in the clean-clone run of commit f665936 the narrowest pair
was CA at 0.72 UI while the bench printed BC's 0.75 UI, and a lane with one pair at 60 mV and 0.40 UI and another
at 80 mV and 0.25 UI would have passed the 0.30 UI row. The model was also compared with the lane only on their
worst pairs, which can be different pairs, and the statistical eye had the same fault.

Height and width are now each the worst over the pairs, with the pair each came from, and the model is compared
with the lane pair by pair, the largest error being reported. Tests put the lowest and the narrowest eye on
different pairs, in every order, and give unequal model errors on two pairs in both orders.
