* leaf-free include body
.include fixture.spice

vsup sup 0 1
xfix sup 0 fixture
