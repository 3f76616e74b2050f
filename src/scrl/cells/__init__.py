"""Row cells, by name, with the Liberty function of each output."""

from scrl.cells.aoi22 import scrl_aoi22_1
from scrl.cells.gates import scrl_aoi21_1, scrl_nand2_1, scrl_nand2dr_1, scrl_nor2_1
from scrl.cells.inv import scrl_inv_1, scrl_inv_2, scrl_inv_4
from scrl.cells.oai21 import scrl_oai21_1
from scrl.cells.physical import scrl_fill_1, scrl_tap_1
from scrl.cells.tie import scrl_tie_1

CELLS = {
    "scrl_inv_1": scrl_inv_1,
    "scrl_inv_2": scrl_inv_2,
    "scrl_inv_4": scrl_inv_4,
    "scrl_nand2_1": scrl_nand2_1,
    "scrl_nor2_1": scrl_nor2_1,
    "scrl_aoi21_1": scrl_aoi21_1,
    "scrl_oai21_1": scrl_oai21_1,
    "scrl_aoi22_1": scrl_aoi22_1,
    "scrl_nand2dr_1": scrl_nand2dr_1,
    "scrl_tie_1": scrl_tie_1,
    "scrl_tap_1": scrl_tap_1,
    "scrl_fill_1": scrl_fill_1,
}

FUNCTIONS = {
    "scrl_inv_1": {"Y": "!A"},
    "scrl_inv_2": {"Y": "!A"},
    "scrl_inv_4": {"Y": "!A"},
    "scrl_nand2_1": {"Y": "!(A & B)"},
    "scrl_nor2_1": {"Y": "!(A | B)"},
    "scrl_aoi21_1": {"Y": "!((A1 & A2) | B1)"},
    "scrl_oai21_1": {"Y": "!((A1 | A2) & B1)"},
    "scrl_aoi22_1": {"Y": "!((A1 & A2) | (B1 & B2))"},
    "scrl_nand2dr_1": {"Y": "!(A & B)", "Y_N": "!(A_N | B_N)"},
    "scrl_tie_1": {"HI": "1", "LO": "0"},
    "scrl_tap_1": {},
    "scrl_fill_1": {},
}

# Input states that a cell is specified for, as in the legal key of signoff/scrl.toml. Pins of a
# complementary pair switch together.
LEGAL = {
    "scrl_nand2dr_1": "(A ^ A_N) & (B ^ B_N)",
}
