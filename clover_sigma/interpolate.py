import numpy as np

from .errors import CharacterisationError


def interval(index, value, where):
    index = np.asarray(index, float)
    if index.ndim != 1 or len(index) < 2 or np.any(np.diff(index) <= 0):
        raise CharacterisationError(f"{where}: an index must hold two or more increasing values")
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, values, first, second, where="table"):
    """The table at (first, second) as OpenSTA reads it: linear in each axis, and beyond the ends along the end interval."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise CharacterisationError(f"{where}: values of shape {values.shape} do not fit a {len(index_1)} x {len(index_2)} index")
    row, column = interval(index_1, first, where), interval(index_2, second, where)
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u, v = (first - x0) / (x1 - x0), (second - y0) / (y1 - y0)
    corners = values[row:row + 2, column:column + 2]
    return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0]
                 + (1 - u) * v * corners[0, 1] + u * v * corners[1, 1])
