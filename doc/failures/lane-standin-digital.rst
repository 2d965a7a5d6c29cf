Digital stand-ins sampled late
==============================

The first stand-ins for ``ser5``, ``retime`` and the latches used XSPICE flip-flops behind
``adc_bridge`` inputs. In the lane their outputs changed up to a nanosecond after the clock edge
that should have launched them, so the first symbols reached the pads 3 ns late and the toggle window
held no crossings. We did not find the cause inside the event-driven models. The stand-ins were
rewritten as analog latches (a voltage-controlled switch, a hold capacitor and a tanh buffer), which
settle within one clock edge and need no bridges.
