/*
 * iffy_effort_tt: written by iffy-effort emit-lib from build/fit/tt/model.json
 * command: iffy-effort emit-lib --corner tt -o build/
 * Tables are the fitted lumped-load model of the project's own ngspice runs
 * (ngspice-45 : Circuit level simulation program, kit Liberty sky130_fd_sc_hd__tt_025C_1v80 for the header).
 * Every input edge had the driver waveform of src/iffy_effort/templates/driver_waveform.txt,
 * which signoff/iffy_effort.toml gives under [models] waveform. rise_capacitance and
 * fall_capacitance are delay-equivalent loads from chains of like cells.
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
    lu_table_template ("del_1_7_14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    lu_table_template ("del_1_7_15") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
            rise_capacitance : 0.001972451656;
            fall_capacitance : 0.001615528971;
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
                cell_rise ("del_1_7_15") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001285157986, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.01618552768, 0.01855907888, 0.02082088299, 0.0229565544, 0.0250474867, 0.02913805854, 0.03314667976, 0.03710059485, 0.04490217137, 0.05261497476, 0.06027463613, 0.07550833378, 0.09069320145, 0.1058714311, 0.1362896286", \
                            "0.01872959113, 0.02103658681, 0.02326071674, 0.02537606496, 0.0274572897, 0.03154878391, 0.03557495653, 0.0395560169, 0.04742618557, 0.05521393729, 0.06294678779, 0.07830619037, 0.09357721375, 0.1087957601, 0.1391496749", \
                            "0.02368117615, 0.02615621769, 0.02849573316, 0.03069304676, 0.03283613448, 0.03701170554, 0.0410880479, 0.04509820329, 0.05299011431, 0.06077494668, 0.06849587499, 0.0838353951, 0.09911753374, 0.1143932984, 0.1450242495", \
                            "0.03203816675, 0.03507779641, 0.03784196495, 0.04036943912, 0.04278575613, 0.04739034641, 0.05178872865, 0.05604806739, 0.0642926915, 0.07230319222, 0.08016840998, 0.0956483105, 0.1109597418, 0.1262109636, 0.1567466908", \
                            "0.04535176839, 0.04945456678, 0.05308213253, 0.05632729952, 0.059374562, 0.06505457028, 0.07034935582, 0.07537483298, 0.08486777979, 0.09384941576, 0.1024800911, 0.1190320832, 0.1349556581, 0.1504674667, 0.1807135601", \
                            "0.06648475113, 0.07226710149, 0.07730379643, 0.08175318505, 0.08588548411, 0.09347709747, 0.1004327138, 0.1069342499, 0.1189705065, 0.1300894414, 0.1405502347, 0.1600619101, 0.1782257065, 0.1954135664, 0.227674801", \
                            "0.09990151194, 0.1083527661, 0.1156419447, 0.1220274626, 0.1279142658, 0.1386234304, 0.1483195922, 0.1572862914, 0.1736498368, 0.1885042263, 0.202258627, 0.2273648733, 0.2501203242, 0.2711267685, 0.3092258907");
                }
                rise_transition ("del_1_7_15") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001285157986, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.01128887579, 0.01406440005, 0.01683848007, 0.01953783216, 0.0222365968, 0.02763291443, 0.03302812852, 0.03842259125, 0.0492100151, 0.05999612983, 0.07078140661, 0.09235043602, 0.1139183254, 0.1354856652, 0.1786198846", \
                            "0.01161126413, 0.01428151492, 0.01698419699, 0.01963360392, 0.02229539565, 0.027643413, 0.03301233425, 0.03839425641, 0.04918061072, 0.05998223302, 0.07078947439, 0.09240172328, 0.1139951332, 0.1355603791, 0.1785913536", \
                            "0.01335634804, 0.01580434547, 0.01832730941, 0.02082807215, 0.0233599114, 0.02848848922, 0.03367715091, 0.03890761226, 0.04945458163, 0.0600797164, 0.07075788612, 0.09221969336, 0.1137727928, 0.1353837019, 0.1787087953", \
                            "0.01698855428, 0.01954953178, 0.02208876268, 0.02455230861, 0.02701372224, 0.03194138914, 0.03688469347, 0.04184889388, 0.05184794532, 0.06194483591, 0.07213891025, 0.09280744559, 0.1138285276, 0.135178341, 0.1787849451", \
                            "0.02318629484, 0.02636287524, 0.02930469322, 0.03203559848, 0.03468063847, 0.03980686319, 0.04479995605, 0.04971709982, 0.0594410283, 0.06912071692, 0.07882164188, 0.09841069909, 0.1183445899, 0.1386723752, 0.1805636353", \
                            "0.03438168589, 0.0381998205, 0.04167699714, 0.04485960484, 0.04790447279, 0.05371141805, 0.05926239191, 0.06464052971, 0.07505547057, 0.0851779489, 0.09511810496, 0.1146814189, 0.1340278051, 0.1532920076, 0.1918408424", \
                            "0.05310912708, 0.05831715621, 0.06291267717, 0.06701821064, 0.07086970017, 0.07804195754, 0.08472265207, 0.09106117435, 0.1030332955, 0.1143643953, 0.125259957, 0.1461832303, 0.1663531319, 0.1860438905, 0.2245631257");
                }
                cell_fall ("del_1_7_15") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001285157986, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.009237402829, 0.01022216481, 0.01117016469, 0.01207130636, 0.01295782186, 0.01470113583, 0.01641793169, 0.01811717161, 0.02148197361, 0.02481918105, 0.02814040959, 0.03475885178, 0.04136629269, 0.04797616462, 0.06122873328", \
                            "0.0110730132, 0.01219278287, 0.01323741561, 0.01421017593, 0.01515321042, 0.01697911981, 0.01875163739, 0.02048907959, 0.02389746651, 0.02725239773, 0.03057742001, 0.03718597805, 0.04378130994, 0.05039005056, 0.06369750919", \
                            "0.01377020797, 0.01524953077, 0.01656508326, 0.01774885628, 0.01886683742, 0.02096823336, 0.02294844732, 0.02484740879, 0.02848649035, 0.03199153592, 0.03541502387, 0.0421263582, 0.04875375392, 0.05536013997, 0.0686327991", \
                            "0.01738846549, 0.01942252225, 0.02119425608, 0.02276121544, 0.02421915994, 0.02690701815, 0.02938332441, 0.03171206059, 0.03606466095, 0.04013898358, 0.04402327888, 0.05141053018, 0.05846335692, 0.06530024622, 0.07857562732", \
                            "0.02129944833, 0.02430714996, 0.0268850347, 0.02913402451, 0.03120158939, 0.0349534491, 0.03834520967, 0.04148172407, 0.04721626934, 0.05244576129, 0.05731803519, 0.06631107104, 0.07460174372, 0.08239785328, 0.09695561122", \
                            "0.02307408591, 0.02782749211, 0.03184512633, 0.03530927984, 0.03846149041, 0.04410509196, 0.04912566046, 0.05370269508, 0.06191587362, 0.06924041345, 0.07593097018, 0.08796350079, 0.09871798891, 0.10855685, 0.1262765827", \
                            "0.0194283778, 0.02619136561, 0.03202168733, 0.03711988365, 0.0418076051, 0.05029362303, 0.05791754998, 0.06490701857, 0.07748413266, 0.08867118513, 0.09880835822, 0.1166929726, 0.132128419, 0.1456474377, 0.1681539943");
                }
                fall_transition ("del_1_7_15") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0007640631944, 0.001028126389, 0.001285157986, 0.001542189583, 0.002056252778, 0.002570315972, 0.003084379167, 0.004112505556, 0.005140631944, 0.006168758333, 0.008225011111, 0.01028126389, 0.01233751667, 0.01645002222");
                    values ("0.004561333282, 0.005648604328, 0.00674453183, 0.007816301434, 0.008891425757, 0.01104836475, 0.0132111188, 0.01537757816, 0.01971718601, 0.02406172731, 0.02840857002, 0.03710387365, 0.04579684786, 0.05448476491, 0.07184070797", \
                            "0.005231822736, 0.006244439568, 0.007279566029, 0.008300718875, 0.009331318892, 0.01141240484, 0.01351208935, 0.01562488158, 0.01987791497, 0.02415645078, 0.02845280929, 0.03708243856, 0.04574587121, 0.05443248826, 0.07185253208", \
                            "0.006767769957, 0.007870965586, 0.008946194452, 0.009978056157, 0.01100115147, 0.01303285145, 0.01505571853, 0.01707655515, 0.02112539934, 0.02519458296, 0.02929021764, 0.03756987336, 0.04597115355, 0.05449277792, 0.07188233438", \
                            "0.009823694638, 0.01115025048, 0.01237880668, 0.01351834121, 0.01462069939, 0.01675243356, 0.01882219055, 0.02085384962, 0.02485258707, 0.02880952318, 0.03275352883, 0.04065947634, 0.04863598448, 0.05671002502, 0.07319252572", \
                            "0.01607184275, 0.01765190924, 0.01908692061, 0.02039762357, 0.02164949468, 0.02403212805, 0.02630474458, 0.0285027144, 0.03275020628, 0.03686920041, 0.04090682283, 0.04883669248, 0.05666145977, 0.06443958292, 0.07997284565", \
                            "0.02587220528, 0.02857732256, 0.03084470099, 0.03279309939, 0.03456563513, 0.03775099671, 0.04061241132, 0.04325660587, 0.04812030992, 0.05262559938, 0.05691275286, 0.06512411331, 0.07311063735, 0.081040569, 0.0970593209", \
                            "0.03980489981, 0.04461730076, 0.04854743733, 0.0518459073, 0.05478191218, 0.05990137135, 0.06432941496, 0.06828120424, 0.07521750951, 0.08129111652, 0.08679400798, 0.09670620008, 0.1057239358, 0.1142253477, 0.1304575519");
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
            rise_capacitance : 0.004545534134;
            fall_capacitance : 0.003328641975;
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
                cell_rise ("del_1_7_14") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.01087207839, 0.01187433097, 0.01281531223, 0.01442796138, 0.01597790626, 0.0189735518, 0.02188857988, 0.02759134225, 0.03320289081, 0.04430290304, 0.0553383977, 0.06636157634, 0.07739635717, 0.09954544697", \
                            "0.01345364516, 0.01450089563, 0.01547569624, 0.01713411918, 0.01871836064, 0.02176346165, 0.02471308374, 0.03046139044, 0.03610134031, 0.04723439417, 0.05828964463, 0.06932900269, 0.08038088111, 0.1025754531", \
                            "0.01771435478, 0.01900183385, 0.02015677296, 0.02205807243, 0.02382316174, 0.02712602006, 0.03025214063, 0.03622259488, 0.04198805502, 0.05323273595, 0.0643146515, 0.07534956501, 0.08639121951, 0.108597209", \
                            "0.02436369479, 0.02613668515, 0.02767564692, 0.03012813021, 0.03233485602, 0.0363301535, 0.039991772, 0.04675830237, 0.05309218264, 0.06507065364, 0.07654826161, 0.08775556523, 0.09880589612, 0.1206691492", \
                            "0.03486194705, 0.03733348318, 0.0394549877, 0.04279259518, 0.04575294839, 0.05101730014, 0.05574271891, 0.06425180687, 0.07198341298, 0.08607653865, 0.09902682011, 0.1112273355, 0.1228815965, 0.1449976229", \
                            "0.05061597109, 0.05432527397, 0.05747183324, 0.06235818692, 0.06663209837, 0.0741057468, 0.08068852806, 0.09227318112, 0.1025279738, 0.1206270262, 0.1366474275, 0.1512506912, 0.1647848428, 0.18942273", \
                            "0.07395907112, 0.07972322095, 0.08456561845, 0.0920070296, 0.09844385248, 0.1095534678, 0.1191979828, 0.1358814107, 0.1503672979, 0.1753405599, 0.1968508473, 0.2159888268, 0.2333295798, 0.2639063179");
                }
                rise_transition ("del_1_7_14") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.00633131454, 0.007408609521, 0.008490179097, 0.01044484323, 0.01240362225, 0.01632762311, 0.02025617904, 0.02811924486, 0.03598517662, 0.05171652937, 0.06744182109, 0.08315870395, 0.09886642154, 0.1302538434", \
                            "0.00714260296, 0.008088961523, 0.009073524701, 0.01089939256, 0.01276415663, 0.01655803919, 0.02040135796, 0.02816509168, 0.03598298068, 0.05168843231, 0.06742590049, 0.083163842, 0.09888805235, 0.1302694178", \
                            "0.008929647812, 0.009870468387, 0.01083226839, 0.01259632214, 0.01438602065, 0.01801445038, 0.0216876725, 0.02912475174, 0.03664928991, 0.05188676714, 0.06731613168, 0.08289870679, 0.09861163797, 0.1303714175", \
                            "0.0119877699, 0.01321186486, 0.01435822566, 0.0163234863, 0.01821747447, 0.0218996533, 0.02551364436, 0.03267344359, 0.03982903652, 0.05427413691, 0.06897414254, 0.08395402251, 0.09921503669, 0.1305542273", \
                            "0.01775653145, 0.01927430396, 0.0206483832, 0.02293103162, 0.0250687447, 0.02910646675, 0.03296384762, 0.04040395586, 0.04765868262, 0.06195369645, 0.07618356801, 0.09046016365, 0.1048321345, 0.1339458517", \
                            "0.02863944402, 0.03051216088, 0.03218821404, 0.0349369752, 0.03747581524, 0.04219123587, 0.0466122487, 0.05494811979, 0.0628746088, 0.07802919271, 0.09262454673, 0.1068713669, 0.1208768378, 0.1483940458", \
                            "0.04700286804, 0.04982278025, 0.05224781434, 0.05607306592, 0.05947765158, 0.06556210454, 0.07105884429, 0.08104539534, 0.09022115408, 0.1071995093, 0.123088817, 0.1383079868, 0.1530693123, 0.1816725393");
                }
                cell_fall ("del_1_7_14") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.01221508104, 0.01330448893, 0.0143213867, 0.01605532023, 0.01771455, 0.02090805334, 0.024004102, 0.03003994559, 0.03596113901, 0.04764042225, 0.0592231048, 0.07077344418, 0.08232149472, 0.1054686433", \
                            "0.01390880722, 0.01503750567, 0.01608686628, 0.01786964059, 0.01957002623, 0.02283199627, 0.02598465623, 0.0321116767, 0.03810448841, 0.04988885626, 0.0615410649, 0.07313466455, 0.084704825, 0.1078447161", \
                            "0.01685429104, 0.01819612125, 0.01940660503, 0.02140885894, 0.0232748252, 0.02677731757, 0.03009929437, 0.03644930152, 0.04257859659, 0.05450783815, 0.0662227399, 0.07784452102, 0.08943102152, 0.1126127847", \
                            "0.02114663728, 0.02293085552, 0.02449415595, 0.02700743299, 0.02928694113, 0.03344554388, 0.03728183511, 0.04440884619, 0.05110348085, 0.06377974093, 0.07591082936, 0.08772325469, 0.0993302497, 0.1221662083", \
                            "0.02669750283, 0.02919230642, 0.03134695139, 0.03475683608, 0.03779815857, 0.0432367353, 0.04814355648, 0.05702004968, 0.06511474394, 0.07990441833, 0.0935042229, 0.1063058593, 0.1185139447, 0.141602672", \
                            "0.03161328651, 0.03547135919, 0.03874622884, 0.04383506747, 0.04828879131, 0.05608171303, 0.06294970588, 0.07504272671, 0.08575206585, 0.1046583384, 0.1213938622, 0.1366462255, 0.1507775343, 0.1764862262", \
                            "0.03293793238, 0.0385863083, 0.04341039769, 0.05094284366, 0.05755661878, 0.06914177867, 0.079333144, 0.09715691997, 0.1127420099, 0.1396250257, 0.1625852792, 0.182699304, 0.2005527087, 0.2308320112");
                }
                fall_transition ("del_1_7_14") {
                    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
                    index_2 ("0.0005, 0.0008117083333, 0.001123416667, 0.001685125, 0.002246833333, 0.00337025, 0.004493666667, 0.0067405, 0.008987333333, 0.013481, 0.01797466667, 0.02246833333, 0.026962, 0.03594933333");
                    values ("0.005584848979, 0.00663698468, 0.007689740804, 0.009587676135, 0.01148623706, 0.01528438465, 0.01908331012, 0.02668234479, 0.03428217733, 0.04948276168, 0.0646836196, 0.07988426903, 0.09508450058, 0.1254833507", \
                            "0.006024991219, 0.006996751798, 0.007990804774, 0.0098122164, 0.01165624942, 0.01538162808, 0.01913554585, 0.02668752691, 0.03427010358, 0.04947329992, 0.06469214602, 0.07990860788, 0.09511465902, 0.1254811859", \
                            "0.007462144191, 0.00841427754, 0.009379035168, 0.01113660876, 0.0129104386, 0.01649023844, 0.02010038723, 0.02738451775, 0.03473238292, 0.04957037288, 0.06455737031, 0.07966599242, 0.09487958984, 0.1255790559", \
                            "0.01023440879, 0.01145496625, 0.01259304685, 0.01453665605, 0.01640361793, 0.02002200964, 0.02356382724, 0.03056355184, 0.03754498928, 0.05161398989, 0.06591170109, 0.08046973008, 0.09529301915, 0.1257178227", \
                            "0.01594935237, 0.01747341358, 0.01884386847, 0.02110661852, 0.02321440177, 0.02717576109, 0.03094420327, 0.03818711797, 0.04523142178, 0.05908965057, 0.07287691322, 0.08671295643, 0.1006499025, 0.1289162516", \
                            "0.02615269883, 0.02841535506, 0.03035113957, 0.03339454796, 0.03610001883, 0.04094390407, 0.04534362277, 0.05342541224, 0.06097451279, 0.07529621747, 0.08913458066, 0.1027851368, 0.1163875035, 0.1437205377", \
                            "0.04037883122, 0.04456645513, 0.04798038086, 0.05307573728, 0.05736520687, 0.06458277656, 0.07072432548, 0.08124118921, 0.09041643071, 0.1067188951, 0.1216334215, 0.1358894125, 0.1498384035, 0.1775213522");
                }
            }
        }
    }
}
