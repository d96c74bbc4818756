from dogstim.channel.returns import return_switches


def build():
    return return_switches("stim_return")
