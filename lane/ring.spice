* ring: four ring_stage and ring_tune, eight phases
.subckt ring PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP IBS IBT VDD VCC VSS

* stage k drives phases k and k+4, the last pair crossed back to stage 0
xs0 PH7 PH3 PH0 PH4 TUNE STEERP STEERN IBS VCC VSS ring_stage
xs1 PH0 PH4 PH1 PH5 TUNE STEERP STEERN IBS VCC VSS ring_stage
xs2 PH1 PH5 PH2 PH6 TUNE STEERP STEERN IBS VCC VSS ring_stage
xs3 PH2 PH6 PH3 PH7 TUNE STEERP STEERN IBS VCC VSS ring_stage

xt BAND3 BAND2 BAND1 BAND0 INT9 INT8 INT7 INT6 INT5 INT4 INT3 INT2 INT1 INT0 PROP TUNE STEERP STEERN IBT VDD VCC VSS ring_tune

* wire loads, phases run to the next stage and two clock buffers
cw0 PH0 VSS 8f
cw1 PH1 VSS 8f
cw2 PH2 VSS 8f
cw3 PH3 VSS 8f
cw4 PH4 VSS 8f
cw5 PH5 VSS 8f
cw6 PH6 VSS 8f
cw7 PH7 VSS 8f
cwt TUNE VSS 20f
cwp PROP VSS 20f
cwsp STEERP VSS 10f
cwsn STEERN VSS 10f
.ends ring
