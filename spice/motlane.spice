* motlane driver with its trim logic
.include driver.spice
.include trim_logic.spice

.subckt motlane rf_in rf_out vcc vbias gnd iref test_en clk rst_n ci0 ci1 ci2 ci3 ci4 load co0 co1 co2 co3 co4 done oor pd
xanalog rf_in rf_out vcc vbias gnd iref test_en co0 co1 co2 co3 co4 cmp side sleep motlane_core
xlogic vcc gnd clk rst_n test_en cmp load ci0 ci1 ci2 ci3 ci4 co0 co1 co2 co3 co4 done oor side pd sleep trim_logic
.ends motlane
