Statistical eye sampled off centre
==================================

The first statistical eye placed its one-UI window of sampling phases around the middle of the pair's pulse
response as it came from the block runs. Training then delays A and C (B late) or B (B early) by about 100 ps,
a quarter of a UI, so the open part of the eye ran past the end of the window. The height was still found, but
the width read 0.53 UI at tt where the eye is open for 0.63 UI, and the plot of opening against phase showed the
eye cut off at one edge. The window now follows the pair's wires by their mean delay on the sampled symbol's
edge, and when the best phase still lies more than a quarter of a UI from the middle it is moved once more onto
the middle of the open part. A test trains away 120 ps of skew and expects the same height and width as with
none.
