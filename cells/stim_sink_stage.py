from dogstim.channel.sink_stage import SinkStage, sink_stage


def build():
    return sink_stage(SinkStage(), "stim_sink_stage")
