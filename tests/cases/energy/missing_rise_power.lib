library ("energy_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    /* two by two tables around the test's grid point */
    cell ("umkeep__c2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_2x2") {
                    index_1("0.0531329000, 0.1224740000");
                    index_2("0.0033886700, 0.0088218400");
                    values("0.0410000000, 0.0420000000", \
                        "0.0430000000, 0.0440000000");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("delay_2x2") {
                    index_1("0.0531329000, 0.1224740000");
                    index_2("0.0033886700, 0.0088218400");
                    values("0.3400000000, 0.3500000000", \
                        "0.3600000000, 0.3700000000");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.0531329000, 0.1224740000");
                    index_2("0.0033886700, 0.0088218400");
                    values("0.3800000000, 0.3900000000", \
                        "0.4000000000, 0.4100000000");
                }
                related_pin : "A";
            }
        }
    }
}
