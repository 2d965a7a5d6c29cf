* retime stand-in: rising-edge flip-flop (bench only)
.subckt retime d ck q vp vn
Xff d ck q sb_dff
.ends retime
