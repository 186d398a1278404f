* osc_ring: the four stages of osc as drawn together, for the drawn ring's own check
.subckt osc_ring vdd vss vbp vbn holdb hold ri rib rq rqb s2a s2b s4a s4b
XST1 vdd vss vbp vbn holdb hold s4b s4a ri rib osc_stage
XST2 vdd vss vbp vbn holdb hold rib ri s2b s2a osc_stage
XST3 vdd vss vbp vbn holdb hold s2a s2b rq rqb osc_stage
XST4 vdd vss vbp vbn holdb hold rqb rq s4b s4a osc_stage
.ends osc_ring
