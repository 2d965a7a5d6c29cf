Supply node read as a parameter
===============================

The first lane run on stand-ins drove nothing: every pad stayed at 0 V and the supply drew no current.
ngspice had rewritten ``v(vdd)`` in the stand-ins' B lines as ``v({vdd})``, because the top-level
supply net and the sign-off header's ``.param vdd`` share a name, so the clock buffer's output was
tied to a node that does not exist. The lane deck now calls its top-level supply nets ``vdd_lane``
and ``vss_lane``, and the stand-ins name their supply ports ``vp`` and ``vn``.
