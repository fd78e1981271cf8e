import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def signoff_stand_in(tmp_path, monkeypatch):
    """Makes tmp_path a project folder whose signoff prints and exits with what each corner's files hold. Given
    the runs folder of the bench, signoff also copies a corner's post text there as the post script's log."""

    def make(runs=None):
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "ota.toml").write_text('include = "signoff/ota.limits.toml"\n')
        shutil.copy(ROOT / "signoff" / "ota.limits.toml", tmp_path / "signoff")
        tools = tmp_path / "tools"
        tools.mkdir()
        script = tools / "signoff"
        copy_post = ("" if runs is None else
                     f'mkdir -p "{runs}/$corner"\n'
                     f'if [ -f "$here/$corner.post" ]; then cp "$here/$corner.post" "{runs}/$corner/post.log"; fi\n')
        script.write_text(
            '#!/bin/sh\n'
            'here=$(dirname "$0")\n'
            'corner=$6\n'
            'echo "$@" >> "$here/calls"\n'
            f'{copy_post}'
            'cat "$here/$corner.out"\n'
            'exit $(cat "$here/$corner.code")\n'
        )
        script.chmod(0o755)
        monkeypatch.chdir(tmp_path)
        monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

        def corner(name, printed, code=0, post=None):
            (tools / f"{name}.out").write_text(printed)
            (tools / f"{name}.code").write_text(str(code))
            if post is not None:
                (tools / f"{name}.post").write_text(post)

        corner.calls = tools / "calls"
        return corner

    return make
