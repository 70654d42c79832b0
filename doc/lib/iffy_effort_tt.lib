/*
 * iffy_effort_tt: written by iffy-effort emit-lib from build/fit/tt/model.json
 * command: iffy-effort emit-lib --corner tt -o build/
 * Tables are the fitted lumped-load model of the project's own ngspice runs
 * (ngspice-45 : Circuit level simulation program, kit Liberty sky130_fd_sc_hd__tt_025C_1v80 for the header).
 */
library ("iffy_effort_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("del_1_6_14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        cell_footprint : "sky130_fd_sc_hd__inv";
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002056252778;
            max_transition : 0.32;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.01645002222;
            max_transition : 0.32;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.01721281444, 0.0195293037, 0.02176026221, 0.02596595515, 0.03006339207, 0.0340936254, 0.03807751412, 0.04595101483, 0.05374024534, 0.06147355374, 0.07683251092, 0.09210275424, 0.1073211186, 0.1376781932", \
                            "0.02155068245, 0.02374055226, 0.02588685606, 0.02999254524, 0.03403833766, 0.03804475179, 0.04202241941, 0.0499148502, 0.05774559697, 0.06553033595, 0.08099656662, 0.09635860734, 0.1116404396, 0.1420176807", \
                            "0.03039652984, 0.03265675323, 0.03483731726, 0.03895730619, 0.04298185485, 0.04694964144, 0.05088008506, 0.05867001942, 0.06640270969, 0.07410315754, 0.08945859637, 0.1047982173, 0.1201504172, 0.1509457713", \
                            "0.04318773315, 0.04699101166, 0.05024657807, 0.05573300284, 0.06057807642, 0.06504896326, 0.06927916062, 0.07729823259, 0.08498235682, 0.09249957044, 0.1073727802, 0.122321674, 0.137525184, 0.1690135071", \
                            "0.06227887004, 0.06829599526, 0.07333198249, 0.08156366542, 0.08856107867, 0.09479576456, 0.1005069886, 0.1108716141, 0.1202993611, 0.1291134508, 0.1455835448, 0.1611297094, 0.1761661939, 0.2055571128", \
                            "0.09157345566, 0.1001181945, 0.1074458568, 0.1196862219, 0.1302602375, 0.139741688, 0.1484275768, 0.1640637813, 0.1780041723, 0.1906848795, 0.2132326805, 0.2329560138, 0.2505172086, 0.2806447399");
                }
                rise_transition ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.01128924746, 0.01406487258, 0.01683900346, 0.02223714732, 0.02763344408, 0.03302861457, 0.03842302312, 0.04921033134, 0.05999634149, 0.07078153732, 0.09235049748, 0.1139184555, 0.1354860063, 0.1786210702", \
                            "0.01130835211, 0.01407860035, 0.01684906554, 0.02224270411, 0.02763644701, 0.03303017607, 0.03842383864, 0.04921087003, 0.0599974435, 0.07078353143, 0.09235424716, 0.1139230754, 0.1354901097, 0.1786191585", \
                            "0.01479483649, 0.01665167194, 0.01878077805, 0.02334872942, 0.02823537251, 0.0333078879, 0.03849991359, 0.04910295005, 0.05987198811, 0.07072352875, 0.09250545485, 0.1142481768, 0.1358628865, 0.1785508757", \
                            "0.02274660104, 0.02461314101, 0.02655998083, 0.03051430408, 0.0346343305, 0.03888680011, 0.04325203461, 0.05227153638, 0.06162290293, 0.07126285644, 0.09129604685, 0.1122074475, 0.1338921594, 0.179301363", \
                            "0.03383225396, 0.0375694303, 0.04068914484, 0.04585328149, 0.05038616793, 0.05459655723, 0.05863481106, 0.06650103626, 0.07435171355, 0.08235240928, 0.09910632128, 0.1170842577, 0.1363872102, 0.1790269195", \
                            "0.0515217242, 0.05733672829, 0.06214073931, 0.06989847453, 0.07643061502, 0.08222686307, 0.08753369623, 0.09720205181, 0.1060874085, 0.1145107981, 0.1306348979, 0.1463805844, 0.1621239703, 0.194325916");
                }
                cell_fall ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.01026681308, 0.01127498173, 0.01224199202, 0.01405936635, 0.01582641887, 0.01756305057, 0.01927929639, 0.02267196769, 0.02603107854, 0.02936980943, 0.03601350504, 0.04263649902, 0.04925457168, 0.06250674062", \
                            "0.01328375207, 0.01447387586, 0.01556770207, 0.01754655846, 0.01941108706, 0.02120813097, 0.02296116374, 0.02638473305, 0.02974323155, 0.03306661069, 0.03966907421, 0.0462654044, 0.05288878035, 0.06627759036", \
                            "0.01650452723, 0.01857937024, 0.020318262, 0.02317526349, 0.02562800526, 0.0278394621, 0.02989153364, 0.03369095136, 0.03724202786, 0.04065066035, 0.0472583535, 0.05377756378, 0.06032997652, 0.07376456544", \
                            "0.01987170529, 0.02286861622, 0.02541768165, 0.02964659474, 0.03328332543, 0.03654073791, 0.03952808885, 0.04492982294, 0.04979032293, 0.0542646137, 0.06239146355, 0.06973932437, 0.07652888446, 0.08891356339", \
                            "0.02178487907, 0.02608646863, 0.02978742546, 0.03599103322, 0.04136866109, 0.04620317514, 0.05064115324, 0.05864923843, 0.0658061159, 0.07232796154, 0.08394617981, 0.09412548481, 0.1031967218, 0.1187629099", \
                            "0.01840043738, 0.02471598795, 0.03015738442, 0.03929004713, 0.04721478936, 0.05434281319, 0.06088745497, 0.07269550002, 0.0832418312, 0.09284257665, 0.1099104201, 0.1248121387, 0.1380356049, 0.1605551921");
                }
                fall_transition ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.004488376519, 0.005597147289, 0.006708042049, 0.008873940403, 0.01104227198, 0.01321199629, 0.01538259573, 0.01972533734, 0.02406916525, 0.02841344183, 0.03710207157, 0.04578973913, 0.05447580978, 0.07184210495", \
                            "0.006402138062, 0.007079354165, 0.00787966467, 0.009630642318, 0.01152875047, 0.01351419243, 0.0155569612, 0.01975104542, 0.02403220781, 0.02836190519, 0.03708798459, 0.04583417013, 0.05455696495, 0.07185128683", \
                            "0.00981158805, 0.01084605423, 0.01181234919, 0.01360489428, 0.01534913538, 0.0170809239, 0.01881682887, 0.02233236815, 0.02593057277, 0.02962415896, 0.03731215825, 0.04540068721, 0.05387742007, 0.07193226893", \
                            "0.01502213959, 0.01701016838, 0.01863237123, 0.02123210492, 0.02342221941, 0.02538270398, 0.02720269584, 0.03060659669, 0.03386074868, 0.03707250994, 0.04357922506, 0.05036912931, 0.05754115575, 0.07318249643", \
                            "0.02406510369, 0.02669696691, 0.02894097031, 0.0326748814, 0.03589707755, 0.03879200605, 0.04145428772, 0.04628622402, 0.05065395303, 0.05469143636, 0.06206643207, 0.06878103362, 0.07502510877, 0.08651404187", \
                            "0.03874814544, 0.04260313915, 0.0458911594, 0.05135589399, 0.05605708228, 0.0602630697, 0.064112196, 0.07104174693, 0.07723148746, 0.08288127967, 0.09299963914, 0.1019600524, 0.1100571034, 0.1243144991");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        area : 5.0048;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.004493666667;
            max_transition : 0.32;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.03594933333;
            max_transition : 0.32;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.01221843437, 0.01319440518, 0.01411930392, 0.0157163512, 0.01726037323, 0.02025910117, 0.0231875072, 0.0289296636, 0.03458557038, 0.04576820562, 0.05686620233, 0.06792685351, 0.07897276128, 0.1010652279", \
                            "0.016854055, 0.01775383216, 0.01862575236, 0.02015836784, 0.02166099178, 0.02461410619, 0.02752446147, 0.03327058334, 0.03895525976, 0.0502166934, 0.06138847264, 0.07250172126, 0.08357252348, 0.1056219847", \
                            "0.02348544976, 0.02497665296, 0.02626808017, 0.02832641131, 0.03018348164, 0.03356791698, 0.03670262149, 0.04259290912, 0.04822872183, 0.05921069271, 0.07011194127, 0.08108678857, 0.0922020238, 0.1149675301", \
                            "0.03278075103, 0.035382169, 0.03752854516, 0.04077654857, 0.04355336135, 0.04831520393, 0.05245565398, 0.05972912339, 0.06625101004, 0.07818774883, 0.08942136218, 0.1003669743, 0.111221562, 0.1330449842", \
                            "0.04665506361, 0.05045666191, 0.05364218343, 0.05852492856, 0.06273799224, 0.06999071103, 0.07627144267, 0.08711122994, 0.09650595076, 0.112684574, 0.1266202482, 0.139033174, 0.1503015361, 0.1702470629", \
                            "0.06699934287, 0.07251571331, 0.07719006616, 0.08442920119, 0.09073245849, 0.1016694159, 0.1111931149, 0.1276553025, 0.1418650535, 0.1659946655, 0.1862210318, 0.203631114, 0.2188141441, 0.2438569339");
                }
                rise_transition ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.00627613891, 0.00737071594, 0.008464245945, 0.01043337888, 0.01240139892, 0.01633552541, 0.02026810388, 0.02813061919, 0.03599101842, 0.05170826373, 0.06742272334, 0.08313549551, 0.09884713434, 0.1302681909", \
                            "0.007391037952, 0.008204630202, 0.009099797046, 0.01082199456, 0.01262516012, 0.01636224455, 0.02019630788, 0.02800557233, 0.03590241125, 0.05177187275, 0.06762496561, 0.08340471957, 0.0990881231, 0.1301315365", \
                            "0.01211931079, 0.01255192487, 0.01313041867, 0.01437439604, 0.01577424561, 0.01884316533, 0.02213112129, 0.02908427112, 0.03634322419, 0.05138473299, 0.06684751008, 0.08257447711, 0.09848557057, 0.1306877081", \
                            "0.01769060912, 0.01905089515, 0.02021607963, 0.02206776665, 0.02374791043, 0.02686611601, 0.0298434033, 0.03570957574, 0.04166405546, 0.05416628437, 0.06760684246, 0.08201182089, 0.09735859641, 0.1307381148", \
                            "0.02719688822, 0.02961637898, 0.03157564224, 0.0344912213, 0.0369505492, 0.04113329223, 0.04477118202, 0.05125693764, 0.05725608139, 0.06884623212, 0.08055127655, 0.09268986725, 0.1053898836, 0.1326623907", \
                            "0.04291184294, 0.04631649321, 0.04915453302, 0.05348437567, 0.05720587668, 0.06359387248, 0.06911909069, 0.07867139746, 0.08699661543, 0.1015110505, 0.114270499, 0.1258996159, 0.1367196304, 0.1566313399");
                }
                cell_fall ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.01285576149, 0.01395136141, 0.01497761378, 0.01673207632, 0.01841401698, 0.02165495288, 0.02479825282, 0.03092328326, 0.03692416688, 0.04873223471, 0.06040413607, 0.07200668949, 0.08357241953, 0.1066595848", \
                            "0.01603846297, 0.01709413724, 0.01809590353, 0.01982656668, 0.02149948326, 0.02474536294, 0.02790969948, 0.03409732378, 0.04016997611, 0.05211667544, 0.06390176258, 0.07558401131, 0.08719352091, 0.1102595046", \
                            "0.02032390626, 0.02195581701, 0.02337087398, 0.02562754686, 0.02766324723, 0.03136874741, 0.03479284644, 0.04120126015, 0.04729967995, 0.0590942748, 0.07069928149, 0.08229470562, 0.09396185232, 0.1176600443", \
                            "0.02499211558, 0.02763225753, 0.02984220062, 0.03323505571, 0.03617636761, 0.04129101754, 0.04579317783, 0.05377657791, 0.06096757719, 0.07409007236, 0.08630065432, 0.09802206657, 0.1094618798, 0.1319237884", \
                            "0.02966810765, 0.03326098187, 0.03634277056, 0.04117624605, 0.04543956101, 0.05294608468, 0.05958612948, 0.07127334231, 0.08156503882, 0.09947085292, 0.1149219081, 0.1285884502, 0.1408355205, 0.1619165382", \
                            "0.03129943589, 0.03640678305, 0.04081680042, 0.04777445931, 0.0539422468, 0.06484783063, 0.07452202474, 0.09156252143, 0.1065381596, 0.1324178459, 0.1544626383, 0.1736465197, 0.190509496, 0.2185457107");
                }
                fall_transition ("del_1_6_14") {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.005590110197, 0.006641578814, 0.007693834574, 0.009591094959, 0.01148915294, 0.01528658269, 0.01908501536, 0.02668342636, 0.03428290201, 0.04948315582, 0.06468391488, 0.07988454821, 0.09508477648, 0.125483523", \
                            "0.006457697514, 0.007298099762, 0.008200801379, 0.009910923061, 0.01168308763, 0.01532793502, 0.01904769745, 0.02659734072, 0.03421665004, 0.04952038846, 0.06482003475, 0.08007104993, 0.09525513358, 0.1253942068", \
                            "0.0103546904, 0.01100125987, 0.01172283354, 0.01312941823, 0.0146207447, 0.01775651569, 0.02102384404, 0.02780429983, 0.03480393914, 0.04923358275, 0.06406691385, 0.07920024861, 0.09457626368, 0.1259215804", \
                            "0.01537379127, 0.01703987327, 0.018428082, 0.02056813934, 0.02244960605, 0.02582215682, 0.02893524854, 0.03487469704, 0.04074771653, 0.05283877283, 0.06568583095, 0.07939716129, 0.09399067144, 0.125768672", \
                            "0.02379465047, 0.02649922517, 0.02870535695, 0.03200718236, 0.03480191021, 0.03955293154, 0.04366049123, 0.0508739124, 0.05738574731, 0.06951330898, 0.08123813873, 0.09296993521, 0.1048927263, 0.1296450121", \
                            "0.03787457191, 0.04148145987, 0.04452795102, 0.04923473351, 0.05332730905, 0.06042896554, 0.0666256879, 0.07739614252, 0.08678411461, 0.1030082733, 0.1169867919, 0.1293999459, 0.1406094807, 0.1602346554");
                }
            }
        }
    }
}
