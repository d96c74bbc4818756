from dogstim.centroid_array import CentroidArray, centroid_array
from dogstim.unit_sizing import unit_source


def build():
    return centroid_array(CentroidArray(unit_source()), "prim_cc_array")
