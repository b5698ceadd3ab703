CELLS = [1, 2, 4, 8] + [16] * 15


def placement():
    order = [cell for cell, size in enumerate(CELLS) for _ in range(size)] + ["spare"]
    return {(index % 16, index // 16): cell for index, cell in enumerate(order)}
