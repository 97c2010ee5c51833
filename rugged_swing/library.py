# Cells of the library
import dataclasses

SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
POWERED = ("VPWR", "VPB")


@dataclasses.dataclass(frozen=True)
class Function:
    inputs: tuple
    output: str
    function: str


# Liberty function of each cell's output
FUNCTIONS = {
    "rulv_inv_1": Function(("A",), "Y", "!A"),
    "rulv_buf_2": Function(("A",), "X", "A"),
    "rulv_stinv_1": Function(("A",), "Y", "!A"),
    "rulv_clkbuf_8": Function(("A",), "X", "A"),
    "rulv_inv_4": Function(("A",), "Y", "!A"),
    "rulv_buf_8": Function(("A",), "X", "A"),
    "rulv_invhvt_1": Function(("A",), "Y", "!A"),
}
