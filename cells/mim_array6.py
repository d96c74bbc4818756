from dogstim.mim_array import MimArray, mim_array


def build():
    return mim_array(MimArray(), "mim_array6")
