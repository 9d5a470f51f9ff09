# Cells of the library
# kind is logic, constant, input (inputs and no output) or none. Pins are
# listed in the Verilog module's order: outputs, then inputs, then supplies
# and bodies. A cell with a leakage_bench takes its leakage from that bench
# deck's figure in fA, because its netlist has no leakage path of its own
# between the supplies. max_capacitance of a tie output, in pF, is the
# largest load with which it still comes within 10 % of its level before a
# 1 us VPWR ramp passes 1.6 V, at tt; the tie_drive bench with its cload
# parameter measures it.

namespace eval cells {
    variable entries [dict create]

    dict set entries scsparefab__tap_1 {
        kind none
        about "n-well tie to VPWR, substrate tie to VGND"
        use welltap
        pins {VPWR power VGND ground}
    }
    dict set entries scsparefab__fill_1 {
        kind none
        about "rails and wells, no devices"
        use filler
        pins {VPWR power VGND ground VPB nwell VNB pwell}
    }
    dict set entries scsparefab__fill_2 {
        kind none
        about "rails and wells, no devices"
        use filler
        pins {VPWR power VGND ground VPB nwell VNB pwell}
    }
    dict set entries scsparefab__decap_4 {
        kind none
        about "supply decoupling"
        use decap
        leakage_bench {benches/decap4.sp leak_fa}
        pins {VPWR power VGND ground VPB nwell VNB pwell}
    }
    dict set entries scsparefab__decap_8 {
        kind none
        about "supply decoupling"
        use decap
        leakage_bench {benches/decap8.sp leak_fa}
        pins {VPWR power VGND ground VPB nwell VNB pwell}
    }
    dict set entries scsparefab__diode_2 {
        kind input
        about "antenna diode on DIODE"
        leakage_bench {benches/diode.sp leak_fa}
        pins {DIODE input VPWR power VGND ground VPB nwell VNB pwell}
    }
    dict set entries scsparefab__inv_2 {
        kind logic
        about "Y = !A"
        pins {Y output A input VPWR power VGND ground VPB nwell VNB pwell}
        functions {Y "!A"}
    }
    dict set entries scsparefab__nand2_1 {
        kind logic
        about "Y = !(A & B)"
        pins {Y output A input B input VPWR power VGND ground VPB nwell VNB pwell}
        functions {Y "!(A&B)"}
    }
    dict set entries scsparefab__nor2_1 {
        kind logic
        about "Y = !(A | B)"
        pins {Y output A input B input VPWR power VGND ground VPB nwell VNB pwell}
        functions {Y "!(A|B)"}
    }
    dict set entries scsparefab__aoi21_1 {
        kind logic
        about "Y = !((A1 & A2) | B1)"
        pins {Y output A1 input A2 input B1 input VPWR power VGND ground VPB nwell VNB pwell}
        functions {Y "!((A1&A2)|B1)"}
    }
    dict set entries scsparefab__tiehilo_1 {
        kind constant
        about "HI = 1, LO = 0"
        pins {HI output LO output VPWR power VGND ground VPB nwell VNB pwell}
        functions {HI "1" LO "0"}
        max_capacitance {HI 0.8 LO 3.5}
    }
}
