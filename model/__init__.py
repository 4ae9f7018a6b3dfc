"""Phase-domain model of the subsampling loop, with parameters from the block benches."""
