from pathlib import Path

from dogstim.build import load
from dogstim.channel.source_stage import SourceStage, source_stage


def build():
    mirror = load(str(Path(__file__).with_name("prim_mirror_p.py")))
    return source_stage(SourceStage(), mirror, "stim_source_stage")
