import math

# fixed Pelgrom coefficients for the hand calculations, in the units that gonsa pelgrom writes
THRESHOLD_MV_UM = {"pfet_01v8_lvt": 10.0, "nfet_01v8": 5.0, "pfet_01v8": 6.0, "nfet_01v8_lvt": 7.0}
RESISTOR_PERCENT_UM = 2.0


class FixedMismatch:
    def lookup(self, device, length):
        return {"avt_mv_um": THRESHOLD_MV_UM[device], "abeta_pct_um": 0.0}

    def resistor(self, resistor):
        width = 5.73 if resistor.kind.endswith("5p73") else 0.35
        return RESISTOR_PERCENT_UM * 1e-2 / math.sqrt(width * resistor.length)
