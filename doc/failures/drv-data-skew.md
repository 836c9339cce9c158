# gyra_drv: delay depended on the data

The delay from CLK falling to the SP/SN crossing was about 4 ps longer for a falling bit than for a rising one (drv_tran bench at tt, without the dummy inverter MDN4/MDP4 on DBB). The true data node D also drove the gate of the inverter that makes the complement DBB, so the two pass gates saw sources with different loads. A dummy inverter of the same size now loads DBB, and the two delays differ by 1.3 ps (drv_tran bench at tt, as drawn now).
