import pytest

from gigdrive import match, sim, sizes, specification


@pytest.fixture(scope="session")
def found():
    return specification.load()


@pytest.fixture(scope="session")
def design(found):
    return sizes.load(found.sizes)


@pytest.fixture(scope="session")
def corners(found):
    kit = sim.kit(found.kit_root.parent, found.kit_root.name)
    return sim.read_corners(found.configurations, kit)


@pytest.fixture(scope="session")
def board():
    return match.read_board()


class Earlier:
    def __init__(self, folder):
        folder.mkdir()
        self.folder = folder
        self.document = folder / "predictions.md"
        self.texts = {self.document: "earlier document\n", folder / "predictions_circles.png": "earlier circles\n", folder / "predictions_k.png": "earlier K\n"}
        for path, text in self.texts.items():
            path.write_text(text)

    def assert_unchanged(self):
        assert sorted(self.folder.iterdir()) == sorted(self.texts)
        for path, text in self.texts.items():
            assert path.read_text() == text


# a document and its plots from an earlier run, which a failed run must leave
@pytest.fixture
def earlier(tmp_path):
    return Earlier(tmp_path / "doc")
