from dogstim.channel.bias import bias


def build():
    return bias("stim_bias")
