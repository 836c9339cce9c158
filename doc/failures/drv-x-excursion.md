# gyra_drv: switch source node moved too far at the crossing

The first cut drove the switch gates with 2 um series pull-ups in the conditioning stage and 2 um pull-downs in the output inverters. X rose by 63 mV while SP was still rising and SN was still high, and a stronger pull-up (3 um) made it worse, 77 mV up and 74 mV down (drv_tran bench at tt, with the series pull-ups MAP1, MAP2, MBP1 and MBP2 and the output pull-downs MON1 and MON2 entered at 2 um, then the pull-ups at 3 um). SP's edge couples into X and lifts SN above VDDD through the gate of the switch that is still on, a fast rise of B adds to that kick, and the hard fall of SN then pulled X down before SP had reached the rail. Weak 1 um series pull-ups and 1.2 um output pull-downs give a later, softer break, and X now moves 47 mV up and 25 mV down with the crossing at 0.985 VDDD (drv_tran bench at tt, as drawn now).
