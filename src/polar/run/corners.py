from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    liberty_corner: str
    models_section: str
    reference_slew: float
    settled_window: float


# The reference edge is fixed in seconds between the slew thresholds, not taken
# from a grid point, so that it means the same edge at every corner.
CORNERS = {
    "tt": Corner(
        name="tt",
        liberty_corner="tt_025C_1v80",
        models_section="tt",
        reference_slew=50e-12,
        settled_window=1e-9,
    ),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
