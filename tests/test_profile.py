import numpy as np

from akarel.profile import zone_counts


def test_points_fall_in_their_zones():
    # two edge groups (25 us and 50 us) and points around each
    time = np.array([1e-6, 24.5e-6, 25.0e-6, 25.2e-6, 25.5e-6, 30e-6,
                     49.5e-6, 50.05e-6, 50.15e-6, 50.9e-6])
    counts, groups = zone_counts(time)
    assert groups == 2
    assert counts["quiet"] == 2
    assert counts["lead-in, -1 to -0.1 us"] == 2
    assert counts["first edge and gap"] == 2
    assert counts["driver, 0.1 to 0.3 us"] == 2
    assert counts["settling, 0.3 to 1 us"] == 2
