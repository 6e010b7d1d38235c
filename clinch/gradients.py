"""Sensitivity of the element currents to threshold gradients, from the placed coordinates.

Each gradient adds g(u, v) mV to the gate drive of the unit at (u, v), where
u and v are the unit's position over the active grid's half-widths, so that
the grid's edges lie at +/-1 and each gradient is 1 mV there. A unit's
current then moves by gm/Id times g. The table gives, per millivolt, the
largest deviation of a stage's element from its stage mean and the error
of each stage ratio.
"""

from .placement import ELEMENTS, STAGE_UNITS, common_centroid, elements, row_ordered, stage_of

# gm/Id of the unit source at tt (doc/unit_sizing.md).
GM_ID = 9.2

GRADIENTS = {
    "linear x": lambda u, v: u,
    "linear y": lambda u, v: v,
    "x squared": lambda u, v: u * u,
    "y squared": lambda u, v: v * v,
    "xy saddle": lambda u, v: u * v,
    "radial": lambda u, v: u * u + v * v,
}

LINEAR = ("linear x", "linear y")

COLUMNS = ("s1 element", "ratio_12", "ratio_23", "ratio_34", "s4 element")


def sensitivity(placement, gradient):
    """Largest stage-1 and stage-4 element deviations and the three ratio errors, in % per mV."""
    shape = GRADIENTS[gradient]
    percent = GM_ID * 1e-3 * 100
    shift = {}
    for element in elements():
        positions = placement.positions(element)
        if len(positions) != STAGE_UNITS[stage_of(element)]:
            raise ValueError(f"{element} has {len(positions)} units, not {STAGE_UNITS[stage_of(element)]}")
        shift[element] = percent * sum(shape(*placement.edge(position)) for position in positions) / len(positions)

    stage = {number: sum(shift[f"s{number}_{index}"] for index in range(ELEMENTS)) / ELEMENTS
             for number in STAGE_UNITS}

    def worst(number):
        deviations = [shift[f"s{number}_{index}"] - stage[number] for index in range(ELEMENTS)]
        return max(deviations, key=abs)

    return {"s1 element": worst(1), "ratio_12": stage[1] - stage[2], "ratio_23": stage[2] - stage[3],
            "ratio_34": stage[3] - stage[4], "s4 element": worst(4)}


def table(placement):
    return {gradient: sensitivity(placement, gradient) for gradient in GRADIENTS}


def markdown(placement):
    lines = ["| Gradient | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for gradient, row in table(placement).items():
        lines.append(f"| {gradient} | " + " | ".join(f"{round(row[column], 3) + 0.0:+.3f}" for column in COLUMNS) + " |")
    return "\n".join(lines)


def main():
    from .blocks.dac_array import COLUMNS as columns, ROWS as rows

    for title, placement in (("Common centroid", common_centroid(columns, rows)),
                             ("Row-ordered copy", row_ordered(columns, rows))):
        print(f"{title}, {columns} by {rows}, % per mV at the grid's edge, gm/Id {GM_ID} /V\n")
        print(markdown(placement) + "\n")


if __name__ == "__main__":
    main()
