from dogstim.channel.dac import Dac, dac


def build():
    return dac(Dac(), "stim_dac")
