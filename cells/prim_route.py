from dogstim.amplifier import FiveTransistorAmplifier, five_transistor_amplifier


def build():
    return five_transistor_amplifier(FiveTransistorAmplifier(), "prim_route")
