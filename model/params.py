"""Design values: the array's capacitor sizes and the production trim's base.

MIM capacitance (kit, cmim_core): C = 1.5 fF/um^2 x w l + 40 aF/um x 2 (w + l).
Trim bank: units Cu on a shared plate behind a series capacitor Cs, so each unit adds
LSB = Cu Cs / (Cs + N Cu + Cplate) to Cfb, N the bank's units.
TRIM_BASE_UNITS = Cfb0 / LSB, so that Cfb = LSB (TRIM_BASE_UNITS + code).
"""

# kit's MIM: area and perimeter capacitance
MIM_FF_PER_UM2 = 1.5
MIM_FF_PER_UM = 0.04

# array, each side: sizes (w, l) in um
CIN_MIM = (16.28, 16.28)
CIN_COUNT = 20
CFB0_MIM = (16.28, 14.94)
SERIES_MIM = (6.75, 6.75)
UNIT_MIM = (3.6, 3.6)
BIT_UNITS = (1, 2, 4, 8, 16)
# the bank plate's own capacitance to ground, none in the schematic
PLATE_FF = 0.0


def mim_ff(w_um, l_um):
    """Capacitance of one MIM in fF."""
    return MIM_FF_PER_UM2 * w_um * l_um + MIM_FF_PER_UM * 2 * (w_um + l_um)


def lsb_ff():
    """One unit's share of Cfb through the series capacitor."""
    series, unit = mim_ff(*SERIES_MIM), mim_ff(*UNIT_MIM)
    return unit * series / (series + sum(BIT_UNITS) * unit + PLATE_FF)


# Cfb = LSB (TRIM_BASE_UNITS + code): the fixed part of the feedback capacitor in LSBs
TRIM_BASE_UNITS = mim_ff(*CFB0_MIM) / lsb_ff()
