def cut_array(size, space, x0, y0, x1, y1):
    """Centres the largest array of square cuts in a window. Returns the lower-left corner of each cut
    and the array's extent, all in nm."""
    columns = (x1 - x0 - size) // (size + space) + 1
    rows = (y1 - y0 - size) // (size + space) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {size} nm cut fits in {x1 - x0} x {y1 - y0} nm at ({x0}, {y0})")
    left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
    bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
    corners = [(left + column * (size + space), bottom + row * (size + space))
               for column in range(columns) for row in range(rows)]
    extent = (left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space)
    return corners, extent
