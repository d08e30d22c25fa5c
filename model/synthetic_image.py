import numpy as np

SIZE = 64
SEED = 20261223
DARK_V = 0.6
BRIGHT_V = 0.2


def scene(seed=SEED, size=SIZE):
    """Sky gradient, ground, a lit wall with a window, a disc and a soft shadow, with pixel noise.

    Levels run from 0.2 V (bright) to 0.6 V (dark), as held on the sense nodes.
    """
    random = np.random.default_rng(seed)
    rows, columns = np.mgrid[0:size, 0:size].astype(float)

    # SKY AND GROUND
    horizon = 0.55 * size + 3.0 * np.sin(columns / size * 2 * np.pi)
    image = np.where(rows < horizon, 0.25 + 0.12 * rows / size, 0.47 + 0.002 * (rows - horizon))

    # WALL, WINDOW AND DOOR
    wall = (columns >= 8) & (columns < 30) & (rows >= 18)
    image[wall] = 0.36 + 0.0015 * (columns[wall] - 8)
    image[(columns >= 13) & (columns < 21) & (rows >= 24) & (rows < 32)] = 0.55
    image[(columns >= 22) & (columns < 27) & (rows >= 40)] = 0.43

    # DISC
    disc = (rows - 22) ** 2 + (columns - 46) ** 2 < 7.5 ** 2
    image[disc] = 0.22

    # SOFT SHADOW
    # The shadow's edge ramps over five pixels, so its steps lie near the threshold.
    distance = columns - 38 - 0.3 * (rows - 44)
    shadow = (rows >= 44) & (distance > 0)
    image[shadow] += np.clip(distance[shadow] / 5.0, 0, 1) * 0.07

    # TEXTURE
    image += random.normal(0.0, 0.004, image.shape)
    return np.clip(image, BRIGHT_V, DARK_V)


def pairs(image):
    """Horizontal neighbour pairs: (row, column, left level, right level)."""
    size = image.shape[0]
    return [(row, column, image[row, column], image[row, column + 1])
            for row in range(size) for column in range(image.shape[1] - 1)]


if __name__ == "__main__":
    levels = scene()
    differences = np.abs(np.diff(levels, axis=1))
    print(f"pairs = {differences.size}")
    print(f"edges_over_60mv = {int(np.sum(differences > 0.060))}")
    print(f"pairs_50_to_70mv = {int(np.sum((differences > 0.050) & (differences < 0.070)))}")
