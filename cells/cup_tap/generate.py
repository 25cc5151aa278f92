"""cup_tap layout."""

from cupwell.layout import Cell

PORTS = ["VDD", "VNW", "VPW", "VSS"]
SITES = 5


def build(template=None):
    cell = Cell("cup_tap", SITES, PORTS, template, lef_class="CORE WELLTAP")
    tap = cell.template.tap
    band = cell.template.band

    # Close the tub with an NWell strip inboard of the outer edge
    nwell_left = tap["nwell_inset"]
    nwell_right = nwell_left + tap["nwell_width"]
    cell.rails_and_wells(nwell_left=nwell_left)
    cell.band("nwell", (nwell_left, band("ring")[0], nwell_right, band("nwell")[1]))

    # Stop the guard strips short of the NWell strip and its outer edge
    cell.guard_strips(pwell_start=nwell_right + tap["pwell_strip_gap"],
                      nwell_start=nwell_left + tap["nwell_strip_inset"])

    # Contact both strips near the inner edge
    x = cell.width - 0.42
    cell.strip_contact("pwell", x)
    cell.strip_contact("nwell", x)
    return cell
