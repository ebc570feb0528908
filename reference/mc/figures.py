from dataclasses import dataclass

OFF_GRID = "off grid"
LARGEST_SLEW = "largest slew"
LEAST_SIGMA = "least sigma against its neighbours"
LISTED = "listed"


class FigureError(Exception):
    pass


@dataclass
class Figure:
    corner: int
    corner_name: str
    cell: str
    related_pin: str
    pin: str
    edge: str
    table: str
    reason: str
    slew_ns: float
    load_pf: float
    point: int = -1
    arc: object = None

    @property
    def arc_name(self):
        return f"{self.related_pin}->{self.pin}"


def least_against_neighbours(values):
    rows, columns = values.shape
    best, best_ratio = None, None
    for i in range(rows):
        for j in range(columns):
            neighbours = [values[a, b] for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1))
                          if 0 <= a < rows and 0 <= b < columns]
            mean = sum(neighbours) / len(neighbours)
            if not mean > 0:
                raise FigureError(f"sigma neighbours of grid position ({i}, {j}) have no positive mean")
            ratio = values[i, j] / mean
            if best_ratio is None or ratio < best_ratio:
                best, best_ratio = (i, j), ratio
    return best


def checked_figures(corners, cells, listed=()):
    figures = []
    for number, corner in enumerate(corners):
        for cell in cells:
            for arc in cell.arcs:
                written = arc.liberty[number]
                if written is None:
                    continue
                for edge in ("rise", "fall"):
                    names = (f"cell_{edge}", f"{edge}_transition")

                    def add(table, reason, slew, load):
                        figures.append(Figure(number, corner.name, cell.name, arc.related_pin, arc.pin, edge,
                                              table, reason, float(slew), float(load), arc=arc))

                    for table in names:
                        add(table, OFF_GRID, arc.slew_ns, arc.load_pf)
                    for table in names:
                        add(table, LARGEST_SLEW, written.tables[table].index1[-1], arc.load_pf)
                    sigma = written.sigma[names[1]]
                    i, j = least_against_neighbours(sigma.values)
                    add(names[1], LEAST_SIGMA, sigma.index1[i], sigma.index2[j])
    for entry in listed:
        number = next(k for k, corner in enumerate(corners) if corner.name == entry["corner"])
        # an arc that every corner leaves out is not prepared at all
        cell = next((cell for cell in cells if cell.name == entry["cell"]), None)
        arc = next((arc for arc in cell.arcs if arc.related_pin == entry["related_pin"]), None) if cell else None
        if arc is None or arc.liberty[number] is None:
            print(f"listed figure not checked, its arc is left out of {entry['corner']}: {entry['cell']} "
                  f"{entry['related_pin']} {entry['table']} at {entry['slew_ns']} ns and {entry['load_pf']} pF")
            continue
        edge = "rise" if "rise" in entry["table"] else "fall"
        figures.append(Figure(number, entry["corner"], cell.name, arc.related_pin, arc.pin, edge, entry["table"],
                              LISTED, float(entry["slew_ns"]), float(entry["load_pf"]), arc=arc))
    if not figures:
        raise FigureError("no figure to check: every configured arc is left out of every corner")
    return figures


# figures at one (arc, slew, load) share its simulated point
def assign_points(figures, cells):
    points = {cell.name: [] for cell in cells}
    arcs = {(cell.name, arc.related_pin): arc for cell in cells for arc in cell.arcs}
    for figure in figures:
        arc = arcs[(figure.cell, figure.related_pin)]
        wanted = (arc, figure.slew_ns, figure.load_pf)
        listed = points[figure.cell]
        for number, (other, slew, load) in enumerate(listed):
            if other is arc and slew == figure.slew_ns and load == figure.load_pf:
                figure.point = number
                break
        else:
            listed.append(wanted)
            figure.point = len(listed) - 1
    return points
